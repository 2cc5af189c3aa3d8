* ============================================================================
* readout_core.spice         Converters, chopper, reference, amplifier, bias
* ============================================================================

.include diff_amp.spice

.subckt readout_core VDDA VSSA VDDD VSSD VREF EXC SNS OUT PORB
+ AZON AZONB AZOFF AZOFFB RSTD RSTDB EXON EXONB EXOFF XAD XADB XBD XBDB END ENDB
+ CF1D CF1DB CF2D CF2DB CF3D CF3DB G0ON G0OFF G0OFFB G1ON G1OFF G1OFFB
+ G2ON G2OFF G2OFFB G3ON G3OFF G3OFFB G4ON G4OFF G4OFFB

* bias and power-on reset
Xbias  IBA IBB IBD END ENDB VDDA VSSA bias
Xpor   PORB VDDD VSSD por

* chopper and reference array
Xcross SNS RSNS SUMA SUMB XAD XADB XBD XBDB VDDA VSSA crossbar
Xcref  RSNS G0ON G0OFF G0OFFB G1ON G1OFF G1OFFB G2ON G2OFF G2OFFB
+      G3ON G3OFF G3OFFB G4ON G4OFF G4OFFB VREF VDDA VSSA cref_array
Xexc   EXC EXON EXONB EXOFF VREF VDDA VSSA exc_driver

* C-V converters
XcvA   SUMA OUTA IBA END ENDB RSTD RSTDB CF1D CF1DB CF2D CF2DB CF3D CF3DB VREF VDDA VSSA cv_core
XcvB   SUMB OUTB IBB END ENDB RSTD RSTDB CF1D CF1DB CF2D CF2DB CF3D CF3DB VREF VDDA VSSA cv_core

* difference amplifier
Xamp   OUTA OUTB OUT IBD END ENDB AZON AZONB AZOFF AZOFFB EXON EXONB EXOFF
+      VREF VDDA VSSA diff_amp

* wire estimates
Cw_rsns RSNS VSSA 60f
Cw_outa OUTA VSSA 80f
Cw_outb OUTB VSSA 80f
Cw_ib   IBA  VSSA 30f
Cw_ibb  IBB  VSSA 30f
Cw_ibd  IBD  VSSA 30f
.ends readout_core
