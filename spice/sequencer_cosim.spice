* ============================================================================
* sequencer_cosim.spice   Sequencer of the macro as RTL in d_cosim
* ============================================================================

.include sequencer_rtl.spice

.subckt sequencer CLK ACT PORB CF1 CF0 C04 C03 C02 C01 C00
+ AZ RST EXC XA XB BIASEN CFS1 CFS2 CFS3 C0S4 C0S3 C0S2 C0S1 C0S0
+ CHOP VALID READY VDDD VSSD
Xrtl CLK ACT PORB CF1 CF0 C04 C03 C02 C01 C00
+    AZ RST EXC XA XB BIASEN CFS1 CFS2 CFS3 C0S4 C0S3 C0S2 C0S1 C0S0
+    CHOP VALID READY VDDD VSSD sequencer_rtl
.ends sequencer
