* ============================================================================
* sequencer_rtl.spice     Sequencer RTL in d_cosim with Verilator
* ============================================================================
* The library is built by `make cosim` into build/cosim/. The bridges refer
* to VSSD and switch at the VDDD level of the corner ({vddd}), which is a
* constant, so they do not follow a VDDD ramp. They draw no current from
* VDDD either, so supply figures taken with this model leave out the logic.

.subckt sequencer_rtl CLK ACT PORB CF1 CF0 C04 C03 C02 C01 C00
+ AZ RST EXC XA XB BIASEN CFS1 CFS2 CFS3 C0S4 C0S3 C0S2 C0S1 C0S0
+ CHOP VALID READY VDDD VSSD

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------

ain [%vd(CLK VSSD) %vd(ACT VSSD) %vd(PORB VSSD) %vd(CF1 VSSD) %vd(CF0 VSSD)
+    %vd(C04 VSSD) %vd(C03 VSSD) %vd(C02 VSSD) %vd(C01 VSSD) %vd(C00 VSSD)]
+   [d_clk d_act d_porb d_cf1 d_cf0 d_c04 d_c03 d_c02 d_c01 d_c00] seq_in

.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2}
+   rise_delay=10p fall_delay=10p

* ----------------------------------------------------------------------------
* Verilated sequencer
* ----------------------------------------------------------------------------
* delay is the clock-to-output time of the registered outputs.

acore [d_clk d_act d_porb d_cf1 d_cf0 d_c04 d_c03 d_c02 d_c01 d_c00]
+     [d_az d_rst d_exc d_xa d_xb d_biasen d_cfs1 d_cfs2 d_cfs3
+      d_c0s4 d_c0s3 d_c0s2 d_c0s1 d_c0s0 d_chop d_valid d_ready] seq_core

.model seq_core d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so"
+   delay=0.5n

* ----------------------------------------------------------------------------
* Output bridges
* ----------------------------------------------------------------------------

aout [d_az d_rst d_exc d_xa d_xb d_biasen d_cfs1 d_cfs2 d_cfs3
+     d_c0s4 d_c0s3 d_c0s2 d_c0s1 d_c0s0 d_chop d_valid d_ready]
+    [%vd(AZ VSSD) %vd(RST VSSD) %vd(EXC VSSD) %vd(XA VSSD) %vd(XB VSSD)
+     %vd(BIASEN VSSD) %vd(CFS1 VSSD) %vd(CFS2 VSSD) %vd(CFS3 VSSD)
+     %vd(C0S4 VSSD) %vd(C0S3 VSSD) %vd(C0S2 VSSD) %vd(C0S1 VSSD)
+     %vd(C0S0 VSSD) %vd(CHOP VSSD) %vd(VALID VSSD) %vd(READY VSSD)] seq_out

.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+   input_load=1f t_rise=3n t_fall=3n

.ends sequencer_rtl
