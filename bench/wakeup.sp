* wakeup.sp  Wake-up settling, ACT glitch and active current
* ============================================================================
* wakeup.sp                  Wake-up settling, ACT glitch and active current
* ============================================================================
* The sequencer is its Yosys gate netlist, so the active current includes its
* own (doc/notes/flow-gate-netlist.md).
* Period 1 starts on the 4th CLK edge after ACT rises (t0 below). A 2 us low
* glitch on ACT straddles edge 6 of period 5, so one edge samples it.

.include ../spice/ardcapreadout.spice
.include ../build/gates/synth/sequencer.spice
.include ../spice/sequencer_rtl.spice
.include environment.spice

* KLU cuts this deck's run time by a third at tt, with the same figures
* (doc/notes/bench-klu.md).
.option klu

* The supplies ramp so that the power-on reset clears every flip-flop, and
* the reset is released well before ACT rises.
.param supply_start = 0
.param tsupply      = 10u
.param tact         = 20u
.param cf1 = 1  cf0 = 1
.param c04 = 1  c03 = 0  c02 = 1  c01 = 0  c00 = 0
.param cx0 = 9p  cp1 = 20p  cp2 = 20p  gp = 1n
.param tperiod = {16/128k}
.param t0      = 50.78u
.param tglitch = {t0 + 4*tperiod + 46.875u - 1u}
.param tstop   = {t0 + 9*tperiod}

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
save v(valid_adc) v(chop) v(ready) v(adc) v(act) v(clk) v(xdut.porb) v(xdut.biasen)
+    i(vdda) i(vddd) i(vref)
+    v(xdut.az) v(xdut.rst) v(xdut.exq) v(xdut.xa) v(xdut.xb)
+    v(xdut.cfs1) v(xdut.cfs2) v(xdut.cfs3) v(xdut.c0s4) v(xdut.c0s3) v(xdut.c0s2)
+    v(xdut.c0s1) v(xdut.c0s0) v(xdut.chopi) v(xdut.validi) v(xdut.readyi)
+    v(rtl_az) v(rtl_rst) v(rtl_exc) v(rtl_xa) v(rtl_xb) v(rtl_biasen)
+    v(rtl_cfs1) v(rtl_cfs2) v(rtl_cfs3) v(rtl_c0s4) v(rtl_c0s3) v(rtl_c0s2)
+    v(rtl_c0s1) v(rtl_c0s0) v(rtl_chop) v(rtl_valid) v(rtl_ready)
run

wrdata wakeup.dat v(valid_adc) v(chop) v(ready) v(adc) v(act) v(xdut.porb) v(clk)
+    i(vdda) i(vddd) i(vref)
wrdata sequencer.dat v(clk) v(xdut.porb)
+    v(xdut.az) v(xdut.rst) v(xdut.exq) v(xdut.xa) v(xdut.xb) v(xdut.biasen)
+    v(xdut.cfs1) v(xdut.cfs2) v(xdut.cfs3) v(xdut.c0s4) v(xdut.c0s3) v(xdut.c0s2)
+    v(xdut.c0s1) v(xdut.c0s0) v(xdut.chopi) v(xdut.validi) v(xdut.readyi)
+    v(rtl_az) v(rtl_rst) v(rtl_exc) v(rtl_xa) v(rtl_xb) v(rtl_biasen)
+    v(rtl_cfs1) v(rtl_cfs2) v(rtl_cfs3) v(rtl_c0s4) v(rtl_c0s3) v(rtl_c0s2)
+    v(rtl_c0s1) v(rtl_c0s0) v(rtl_chop) v(rtl_valid) v(rtl_ready)

* glitch must leave the bias on
meas tran act_min min v(act) from=590u to=700u
meas tran bias_min min v(xdut.biasen) from=590u to=700u
meas tran ready_min min v(ready) from=590u to=700u
.endc
.end
