* ============================================================================
* ardcapreadout.spice        Macro top: sequencer, drivers, readout core
* ============================================================================
* The sequencer's subcircuit is not included here. A deck includes either
* sequencer_cosim.spice (d_cosim) or the synthesised gate netlist.

.include readout_core.spice
.include switch_drive.spice

.subckt ardcapreadout VDDA VDDD VSSA VSSD VREF CLK ACT CF1 CF0 C04 C03 C02 C01 C00
+ EXC SNS OUT VALID READY CHOP

Xseq  CLK ACT PORB CF1 CF0 C04 C03 C02 C01 C00 AZ RST EXQ XA XB BIASEN
+ CFS1 CFS2 CFS3 C0S4 C0S3 C0S2 C0S1 C0S0 CHOPI VALIDI READYI VDDD VSSD sequencer

Xdrv  AZ RST EXQ XA XB BIASEN CFS1 CFS2 CFS3 C0S0 C0S1 C0S2 C0S3 C0S4 VALIDI READYI CHOPI
+ RSTD RSTDB XAD XADB XBD XBDB END ENDB CF1D CF1DB CF2D CF2DB CF3D CF3DB
+ AZON AZONB AZOFF AZOFFB EXON EXONB EXOFF
+ G0ON G0OFF G0OFFB G1ON G1OFF G1OFFB G2ON G2OFF G2OFFB G3ON G3OFF G3OFFB
+ G4ON G4OFF G4OFFB VALID READY CHOP VDDA VSSA VDDD VSSD switch_drive

Xcore VDDA VSSA VDDD VSSD VREF EXC SNS OUT PORB
+ AZON AZONB AZOFF AZOFFB RSTD RSTDB EXON EXONB EXOFF XAD XADB XBD XBDB END ENDB
+ CF1D CF1DB CF2D CF2DB CF3D CF3DB G0ON G0OFF G0OFFB G1ON G1OFF G1OFFB
+ G2ON G2OFF G2OFFB G3ON G3OFF G3OFFB G4ON G4OFF G4OFFB readout_core

* wire estimates of the long drive lines
Cw_rstd   RSTD   VSSA 40f
Cw_azon   AZON   VSSA 30f
Cw_azonb  AZONB  VSSA 30f
Cw_azoff  AZOFF  VSSA 30f
Cw_azoffb AZOFFB VSSA 30f
Cw_exon   EXON   VSSA 30f
Cw_exonb  EXONB  VSSA 30f
Cw_exoff  EXOFF  VSSA 30f
Cw_xad    XAD    VSSA 30f
Cw_xbd    XBD    VSSA 30f
.ends ardcapreadout
