* powerup.sp  Supply ramp with ACT already high
* ============================================================================
* powerup.sp                 Supply ramp with ACT already high
* ============================================================================
* Both supplies ramp from 0 in 100 us while ACT is high from the start. The
* power-on reset must hold the sequencer until the supply is usable, and the
* sample of period 3 must already be settled. The sequencer is its Yosys
* gate netlist, whose cells follow the VDDD ramp.

.include ../spice/ardcapreadout.spice
.include ../build/gates/synth/sequencer.spice
.include ../spice/sequencer_rtl.spice
.include environment.spice

* KLU, as in the wake-up deck; its settle figure is within 3e-4 % FS of
* Sparse 1.3's at tt (doc/notes/bench-klu.md).
.option klu

.param tact         = 1n
.param supply_start = 0
.param tsupply      = 100u
.param cf1 = 1  cf0 = 1
.param c04 = 1  c03 = 0  c02 = 1  c01 = 0  c00 = 0
.param cx0 = 9p  cp1 = 20p  cp2 = 20p  gp = 1n
.param tstop   = 1250u

Xrtl   clk act xdut.porb cf1 cf0 c04 c03 c02 c01 c00
+      rtl_az rtl_rst rtl_exc rtl_xa rtl_xb rtl_biasen rtl_cfs1 rtl_cfs2 rtl_cfs3
+      rtl_c0s4 rtl_c0s3 rtl_c0s2 rtl_c0s1 rtl_c0s0 rtl_chop rtl_valid rtl_ready
+      vddd vssd sequencer_rtl

.tran 20n {tstop} 0 100n

* The A devices (the RTL sequencer beside the gates, the ADC's VALID delay)
* make ngspice lower trtol from 7 to 1 for the whole circuit; xtrtol keeps
* the default 7. At tt this deck runs 1.7 times faster, with the same
* figures (doc/notes/xspice-trtol.md).
.control
set xtrtol=7
save v(valid_adc) v(chop) v(ready) v(adc) v(act) v(clk) v(xdut.porb) v(xdut.biasen) v(vddd)
+    v(xdut.az) v(xdut.rst) v(xdut.exq) v(xdut.xa) v(xdut.xb)
+    v(xdut.cfs1) v(xdut.cfs2) v(xdut.cfs3) v(xdut.c0s4) v(xdut.c0s3) v(xdut.c0s2)
+    v(xdut.c0s1) v(xdut.c0s0) v(xdut.chopi) v(xdut.validi) v(xdut.readyi)
+    v(rtl_az) v(rtl_rst) v(rtl_exc) v(rtl_xa) v(rtl_xb) v(rtl_biasen)
+    v(rtl_cfs1) v(rtl_cfs2) v(rtl_cfs3) v(rtl_c0s4) v(rtl_c0s3) v(rtl_c0s2)
+    v(rtl_c0s1) v(rtl_c0s0) v(rtl_chop) v(rtl_valid) v(rtl_ready)
run

wrdata powerup.dat v(valid_adc) v(chop) v(ready) v(adc) v(act) v(xdut.porb) v(clk)
wrdata sequencer.dat v(clk) v(xdut.porb)
+    v(xdut.az) v(xdut.rst) v(xdut.exq) v(xdut.xa) v(xdut.xb) v(xdut.biasen)
+    v(xdut.cfs1) v(xdut.cfs2) v(xdut.cfs3) v(xdut.c0s4) v(xdut.c0s3) v(xdut.c0s2)
+    v(xdut.c0s1) v(xdut.c0s0) v(xdut.chopi) v(xdut.validi) v(xdut.readyi)
+    v(rtl_az) v(rtl_rst) v(rtl_exc) v(rtl_xa) v(rtl_xb) v(rtl_biasen)
+    v(rtl_cfs1) v(rtl_cfs2) v(rtl_cfs3) v(rtl_c0s4) v(rtl_c0s3) v(rtl_c0s2)
+    v(rtl_c0s1) v(rtl_c0s0) v(rtl_chop) v(rtl_valid) v(rtl_ready)

meas tran porb_release_v find v(vddd) when v(xdut.porb)=0.8 rise=1
meas tran t_bias_on when v(xdut.biasen)=0.8 rise=1
let bias_on_us = t_bias_on*1e6
print bias_on_us
.endc
.end
