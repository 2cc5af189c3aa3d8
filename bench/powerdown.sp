* powerdown.sp  Power-down supply current of the whole macro
* ============================================================================
* powerdown.sp               Power-down supply current of the whole macro
* ============================================================================

* The kit cells have no junction areas, so the step control does not see
* them switch. CLK therefore has a 200 ps edge and flat corners after each
* edge, every one a breakpoint that restarts the step at a few picoseconds
* (doc/notes/seq-gate-transient-steps.md). It is a repeated PWL and not a
* PULSE, because rounding at the start of a PULSE period loses the
* breakpoint at the end of some rises.

* KLU ran this deck in 38 min against 62 min for Sparse 1.3 at fast_hot,
* both at trtol = 1, with every figure within 0.03 % of Sparse's
* (doc/notes/bench-klu.md).
.option klu

.param tclk      = {1/128k}
.param tedge     = 10n
.param tclk_edge = 200p
.param rdrive    = 1k
.param tramp     = 10u
.param tstart    = 20u
.param kwake     = 52
.param koff      = {kwake + 49}
.param cf1 = 1  cf0 = 1
.param c04 = 1  c03 = 0  c02 = 1  c01 = 0  c00 = 0
.param cx0 = 5p  cp1 = 20p  cp2 = 20p  gp = 1n

.include $ROOT/spice/ardcapreadout.spice
.include $ROOT/build/gates/sequencer.spice
.include $ROOT/spice/sequencer_rtl.spice

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
* The supplies ramp so that the power-on reset clears every flip-flop. With
* the supplies up in the operating point the flip-flops come out metastable,
* and the clock gate keeps them so. VREF starts at its value, so its pin
* capacitor only has to recover from the ramp.

Vdda   vdda 0 PWL(0 0 1u 0 {1u+tramp} {vdd})
Vddd   vddd 0 PWL(0 0 1u 0 {1u+tramp} {vddd})
Vssa   vssa 0 0
Vssd   vssd 0 0
Vref   vref_source 0 {vref}
Rref   vref_source vref 100
Cref   vref 0 100n

* ----------------------------------------------------------------------------
* Clock, activity and codes
* ----------------------------------------------------------------------------
* Rising clock edge k falls at tstart + k*tclk. The clock runs to edge 40,
* stops low, and runs again from edge kwake. Act rises half a cycle later and
* falls half a cycle after edge koff, when READY has been high for two
* cycles. The clock stops for good after edge koff+4, the 4th rising edge
* after the fall. The gate opens and closes only while the clock is low.

Vclk   clk_run 0 PWL(0 0 {tclk/4} 0 {tclk/4+tclk_edge} {vddd}
+      {tclk/4+tclk_edge+0.3n} {vddd} {tclk/4+tclk_edge+1n} {vddd}
+      {tclk/4+tclk_edge+3n} {vddd} {3*tclk/4} {vddd} {3*tclk/4+tclk_edge} 0
+      {3*tclk/4+tclk_edge+0.3n} 0 {3*tclk/4+tclk_edge+1n} 0
+      {3*tclk/4+tclk_edge+3n} 0 {tclk} 0) r=0 td={tstart-tclk/4}
Bclk   clk_source 0 V = v(clk_run) * ((time < {tstart + 40.75*tclk}) ||
+      (time > {tstart + (kwake-0.25)*tclk} && time < {tstart + (koff+4.75)*tclk}))
Rclk   clk_source clk {rdrive}
Vact   act_source 0 PWL(0 0 {tstart + (kwake+0.5)*tclk} 0 {tstart + (kwake+0.5)*tclk + tedge} {vddd}
+      {tstart + (koff+0.5)*tclk} {vddd} {tstart + (koff+0.5)*tclk + tedge} 0)
Ract   act_source act {rdrive}
Vcf1   cf1_source 0 {cf1*vddd}
Rcf1   cf1_source cf1 {rdrive}
Vcf0   cf0_source 0 {cf0*vddd}
Rcf0   cf0_source cf0 {rdrive}
Vc04   c04_source 0 {c04*vddd}
Rc04   c04_source c04 {rdrive}
Vc03   c03_source 0 {c03*vddd}
Rc03   c03_source c03 {rdrive}
Vc02   c02_source 0 {c02*vddd}
Rc02   c02_source c02 {rdrive}
Vc01   c01_source 0 {c01*vddd}
Rc01   c01_source c01 {rdrive}
Vc00   c00_source 0 {c00*vddd}
Rc00   c00_source c00 {rdrive}

* ----------------------------------------------------------------------------
* Macro, sensor and ADC
* ----------------------------------------------------------------------------

Xdut   vdda vddd vssa vssd vref clk act cf1 cf0 c04 c03 c02 c01 c00
+      exc sns out valid ready chop ardcapreadout

Cx     exc sns {cx0}
Cp1    exc 0 {cp1}
Cp2    sns 0 {cp2}
Rgp    exc sns {1/gp}

Bnvalid nvalid 0 V = {vddd} - v(valid)
Sadc   out adc valid 0 adc_switch
Sempty adc 0 nvalid 0 empty_switch
Cadc   adc 0 10p
.model adc_switch   sw vt={vddd/2} vh=0 ron=1k roff=1e12
.model empty_switch sw vt={0.9*vddd} vh=0 ron=100 roff=1e12
Cpin_valid valid 0 2p
Cpin_ready ready 0 2p
Cpin_chop  chop  0 2p

* ----------------------------------------------------------------------------
* RTL reference
* ----------------------------------------------------------------------------
* The RTL in d_cosim sees the same pins and the macro's power-on reset, and
* its outputs are compared with the gate netlist's in the post-processing.

Xrtl   clk act xdut.porb cf1 cf0 c04 c03 c02 c01 c00
+      rtl_az rtl_rst rtl_exc rtl_xa rtl_xb rtl_biasen rtl_cfs1 rtl_cfs2 rtl_cfs3
+      rtl_c0s4 rtl_c0s3 rtl_c0s2 rtl_c0s1 rtl_c0s0 rtl_chop rtl_valid rtl_ready
+      vddd vssd sequencer_rtl

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Windows with the clock running hold whole cycles. The first starts about
* 200 us after the ramp and the last 17 cycles after the final stop, when the
* VREF pin capacitor has recovered to picoamperes. READY is read 10 ns before
* ACT starts to fall.

.param trun0   = {tstart + 24*tclk}
.param trun1   = {tstart + 40*tclk}
.param tstop0  = {tstart + 43*tclk}
.param tstop1  = {tstart + 51*tclk}
.param tfall   = {tstart + (koff+0.5)*tclk - 10n}
.param tafter0 = {tstart + (koff+21)*tclk}
.param tafter1 = {tstart + (koff+29)*tclk}
.csparam trun0   = {trun0}
.csparam trun1   = {trun1}
.csparam tstop0  = {tstop0}
.csparam tstop1  = {tstop1}
.csparam tfall   = {tfall}
.csparam tafter0 = {tafter0}
.csparam tafter1 = {tafter1}

.tran 20n {tafter1} 0 500n

* The A devices of the RTL sequencer beside the gates make ngspice lower
* trtol from 7 to 1 for the whole circuit; xtrtol keeps the default 7. At
* fast_hot this deck runs 1.7 times faster, and its current moves by 0.3 %
* (doc/notes/xspice-trtol.md).
.control
set xtrtol=7
save i(vdda) i(vddd) i(vref) v(vddd) v(ready) v(clk) v(act) v(xdut.porb)
+    v(xdut.az) v(xdut.rst) v(xdut.exq) v(xdut.xa) v(xdut.xb) v(xdut.biasen)
+    v(xdut.cfs1) v(xdut.cfs2) v(xdut.cfs3) v(xdut.c0s4) v(xdut.c0s3) v(xdut.c0s2)
+    v(xdut.c0s1) v(xdut.c0s0) v(xdut.chopi) v(xdut.validi) v(xdut.readyi)
+    v(rtl_az) v(rtl_rst) v(rtl_exc) v(rtl_xa) v(rtl_xb) v(rtl_biasen)
+    v(rtl_cfs1) v(rtl_cfs2) v(rtl_cfs3) v(rtl_c0s4) v(rtl_c0s3) v(rtl_c0s2)
+    v(rtl_c0s1) v(rtl_c0s0) v(rtl_chop) v(rtl_valid) v(rtl_ready)
run

wrdata sequencer.dat v(clk) v(xdut.porb)
+    v(xdut.az) v(xdut.rst) v(xdut.exq) v(xdut.xa) v(xdut.xb) v(xdut.biasen)
+    v(xdut.cfs1) v(xdut.cfs2) v(xdut.cfs3) v(xdut.c0s4) v(xdut.c0s3) v(xdut.c0s2)
+    v(xdut.c0s1) v(xdut.c0s0) v(xdut.chopi) v(xdut.validi) v(xdut.readyi)
+    v(rtl_az) v(rtl_rst) v(rtl_exc) v(rtl_xa) v(rtl_xb) v(rtl_biasen)
+    v(rtl_cfs1) v(rtl_cfs2) v(rtl_cfs3) v(rtl_c0s4) v(rtl_c0s3) v(rtl_c0s2)
+    v(rtl_c0s1) v(rtl_c0s0) v(rtl_chop) v(rtl_valid) v(rtl_ready)

* supply currents
meas tran run_vdda   avg i(vdda) from=$&trun0   to=$&trun1
meas tran run_vddd   avg i(vddd) from=$&trun0   to=$&trun1
meas tran run_vref   avg i(vref) from=$&trun0   to=$&trun1
meas tran stop_vdda  avg i(vdda) from=$&tstop0  to=$&tstop1
meas tran stop_vddd  avg i(vddd) from=$&tstop0  to=$&tstop1
meas tran stop_vref  avg i(vref) from=$&tstop0  to=$&tstop1
meas tran after_vdda avg i(vdda) from=$&tafter0 to=$&tafter1
meas tran after_vddd avg i(vddd) from=$&tafter0 to=$&tafter1
meas tran after_vref avg i(vref) from=$&tafter0 to=$&tafter1
let idd_vdda_na       = -run_vdda*1e9
let idd_vddd_na       = -run_vddd*1e9
let idd_vref_na       = -run_vref*1e9
let idd_na            = -(run_vdda + run_vddd + run_vref)*1e9
let idd_stop_na       = -(stop_vdda + stop_vddd + stop_vref)*1e9
let idd_after_stop_na = -(after_vdda + after_vddd + after_vref)*1e9
echo "idd_vdda_na = $&idd_vdda_na"
echo "idd_vddd_na = $&idd_vddd_na"
echo "idd_vref_na = $&idd_vref_na"
echo "idd_na = $&idd_na"
echo "idd_stop_na = $&idd_stop_na"
echo "idd_after_stop_na = $&idd_after_stop_na"

* READY before ACT falls, as a fraction of VDDD
meas tran ready_run_v   find v(ready) at=$&tfall
meas tran ready_after_v find v(ready) at=$&tafter0
meas tran vddd_level    find v(vddd)  at=$&tfall
let ready_at_fall = ready_run_v / vddd_level
echo "ready_at_fall = $&ready_at_fall"
.endc

.end
