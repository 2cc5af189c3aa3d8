* seq_leak.sp  Sequencer gate netlist supply current in OFF
* ============================================================================
* seq_leak.sp             Sequencer gate netlist supply current in OFF
* ============================================================================

.include $ROOT/build/gates/sequencer.spice

.param tclk  = {1/128k}
.param tstop = {20*tclk}

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------

vddd   vddd 0 {vddd}
vssd   vssd 0 0

* The clock runs for 20 cycles and then stays low.
vclk   clk_run 0 pulse(0 {vddd} {tclk/2} 200p 200p {tclk/2-200p} {tclk})
bclk   clk_src 0 v = time < tstop ? v(clk_run) : 0
rclk   clk_src clk 1k
vpor   por_src 0 pwl(0 0 2u 0 2.01u {vddd})
rpor   por_src porb 1k
ract   act 0 1k

* CF = 3, C0 = 20
rcf1   cf1 vddd 1k
rcf0   cf0 vddd 1k
rc04   c04 vddd 1k
rc03   c03 0    1k
rc02   c02 vddd 1k
rc01   c01 0    1k
rc00   c00 0    1k

* ----------------------------------------------------------------------------
* Sequencer with phase_driver sized loads
* ----------------------------------------------------------------------------

xseq clk act porb cf1 cf0 c04 c03 c02 c01 c00
+    az rst exc xa xb biasen cfs1 cfs2 cfs3 c0s4 c0s3 c0s2 c0s1 c0s0
+    chop valid ready vddd vssd sequencer

cload_az    az    0 20f
cload_rst   rst   0 20f
cload_exc   exc   0 20f
cload_xa    xa    0 20f
cload_xb    xb    0 20f
cload_bias  biasen 0 20f
cload_valid valid 0 20f
cload_ready ready 0 20f
cload_chop  chop  0 20f

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Averages span whole clock cycles, after the reset and the first edges.

.control
save vddd#branch clk biasen ready
tran 20n 260u

let tclk = 1/128k
meas tran i_run  avg vddd#branch from={8*tclk}  to={16*tclk}
meas tran i_stop avg vddd#branch from={24*tclk} to={32*tclk}
meas tran bias_max max v(biasen) from=5u to=260u
let idd_run_na  = -i_run*1e9
let idd_stop_na = -i_stop*1e9
echo "idd_run_na = $&idd_run_na"
echo "idd_stop_na = $&idd_stop_na"
.endc

.end
