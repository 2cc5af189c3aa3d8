* ============================================================================
* switch_drive.spice         Level shifters, phase driver, non-overlap buffers
* ============================================================================
* Every line into the analog cells is shifted from VDDD into VDDA first,
* because a VDDD-level gate does not turn off a VDDA-sourced PMOS when VDDA is
* the higher supply. VALIDI, READYI and CHOPI stay on VDDD.

.subckt switch_drive AZ RST EXC XA XB EN CFS1 CFS2 CFS3 C0S0 C0S1 C0S2 C0S3 C0S4
+ VALIDI READYI CHOPI
+ RSTD RSTDB XAD XADB XBD XBDB END ENDB CF1D CF1DB CF2D CF2DB CF3D CF3DB
+ AZON AZONB AZOFF AZOFFB EXON EXONB EXOFF
+ G0ON G0OFF G0OFFB G1ON G1OFF G1OFFB G2ON G2OFF G2OFFB G3ON G3OFF G3OFFB
+ G4ON G4OFF G4OFFB VALID READY CHOP VDDA VSSA VDDD VSSD

* ----------------------------------------------------------------------------
* Level shifters
* ----------------------------------------------------------------------------
Xls_az    AZ    AZ_A    VDDD VSSD VDDA VSSA level_shifter
Xls_rst   RST   RST_A   VDDD VSSD VDDA VSSA level_shifter
Xls_exc   EXC   EXC_A   VDDD VSSD VDDA VSSA level_shifter
Xls_xa    XA    XA_A    VDDD VSSD VDDA VSSA level_shifter
Xls_xb    XB    XB_A    VDDD VSSD VDDA VSSA level_shifter
Xls_en    EN    EN_A    VDDD VSSD VDDA VSSA level_shifter
Xls_cfs1  CFS1  CFS1_A  VDDD VSSD VDDA VSSA level_shifter
Xls_cfs2  CFS2  CFS2_A  VDDD VSSD VDDA VSSA level_shifter
Xls_cfs3  CFS3  CFS3_A  VDDD VSSD VDDA VSSA level_shifter
Xls_c0s0  C0S0  C0S0_A  VDDD VSSD VDDA VSSA level_shifter
Xls_c0s1  C0S1  C0S1_A  VDDD VSSD VDDA VSSA level_shifter
Xls_c0s2  C0S2  C0S2_A  VDDD VSSD VDDA VSSA level_shifter
Xls_c0s3  C0S3  C0S3_A  VDDD VSSD VDDA VSSA level_shifter
Xls_c0s4  C0S4  C0S4_A  VDDD VSSD VDDA VSSA level_shifter

* ----------------------------------------------------------------------------
* Buffers, excitation delay, reference gating
* ----------------------------------------------------------------------------
Xdrv  RST_A EXC_A XA_A XB_A EN_A CFS1_A CFS2_A CFS3_A
+     C0S0_A C0S1_A C0S2_A C0S3_A C0S4_A VALIDI READYI CHOPI
+     RSTD RSTDB XAD XADB XBD XBDB END ENDB CF1D CF1DB CF2D CF2DB CF3D CF3DB
+     EXL G0 G1 G2 G3 G4 VALID READY CHOP VDDA VSSA VDDD VSSD phase_driver

* ----------------------------------------------------------------------------
* Break-before-make lines
* ----------------------------------------------------------------------------
* AZ puts the T-switch and Cfb's VREF side against Cfb's OUT side, EX the
* VREF gates of both excitation drivers against their pull-downs, and each
* Gn a reference group's pull-down against its VREF gate. EXOFFB and the
* GnONB lines are left unloaded.
Xbbm_az   AZ_A  AZON  AZONB  AZOFF  AZOFFB  VDDA VSSA nonoverlap
Xbbm_ex   EXL   EXON  EXONB  EXOFF  EXOFFB  VDDA VSSA nonoverlap
Xbbm_g0   G0    G0ON  G0ONB  G0OFF  G0OFFB  VDDA VSSA nonoverlap
Xbbm_g1   G1    G1ON  G1ONB  G1OFF  G1OFFB  VDDA VSSA nonoverlap
Xbbm_g2   G2    G2ON  G2ONB  G2OFF  G2OFFB  VDDA VSSA nonoverlap
Xbbm_g3   G3    G3ON  G3ONB  G3OFF  G3OFFB  VDDA VSSA nonoverlap
Xbbm_g4   G4    G4ON  G4ONB  G4OFF  G4OFFB  VDDA VSSA nonoverlap

.ends switch_drive
