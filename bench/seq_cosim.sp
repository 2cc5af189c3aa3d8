* seq_cosim.sp  Sequencer phases in d_cosim at 128 kHz
* ============================================================================
* seq_cosim.sp            Sequencer phases in d_cosim at 128 kHz
* ============================================================================

.include $ROOT/spice/sequencer_cosim.spice

.param tclk  = {1/128k}
.param tact  = {2.6*tclk}
.param toff  = {tact + 72*tclk}

* ----------------------------------------------------------------------------
* Supplies, clock and pins
* ----------------------------------------------------------------------------

vddd   vddd 0 {vddd}
vclk   clk_src 0 pulse(0 {vddd} {tclk/2} 200p 200p {tclk/2-200p} {tclk})
rclk   clk_src clk 1k
vpor   por_src 0 pwl(0 0 1u 0 1.01u {vddd})
rpor   por_src porb 1k
vact   act_src 0 pwl(0 0 {tact} 0 {tact+10n} {vddd} {toff} {vddd} {toff+10n} 0)
ract   act_src act 1k

* CF = 3, C0 = 20
vcf1   cf1 0 {vddd}
vcf0   cf0 0 {vddd}
vc04   c04 0 {vddd}
vc03   c03 0 0
vc02   c02 0 {vddd}
vc01   c01 0 0
vc00   c00 0 0

* ----------------------------------------------------------------------------
* Sequencer with phase_driver sized loads
* ----------------------------------------------------------------------------

xseq clk act porb cf1 cf0 c04 c03 c02 c01 c00
+    az rst exc xa xb biasen cfs1 cfs2 cfs3 c0s4 c0s3 c0s2 c0s1 c0s0
+    chop valid ready vddd 0 sequencer

cload_az    az    0 20f
cload_rst   rst   0 20f
cload_exc   exc   0 20f
cload_xa    xa    0 20f
cload_xb    xb    0 20f
cload_valid valid 0 20f
cload_ready ready 0 20f
cload_chop  chop  0 20f

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control
save vddd clk act az rst exc xa xb biasen cfs1 cfs2 cfs3 c0s4 c0s3 c0s2 c0s1 c0s0
+    chop valid ready
tran 20n 640u

let vh     = v(vddd)[0]/2
let tclk   = 1/128k
let tact   = 2.6*tclk
let toff   = tact + 72*tclk
let tper   = 16*tclk

* wake and READY, counted from the first CLK edge after ACT
let tedge1 = 3.5*tclk
meas tran t_bias_on  when v(biasen)=vh rise=1
meas tran t_ready    when v(ready)=vh rise=1
let wake_edges    = (t_bias_on - tedge1)/tclk + 1
let ready_periods = (t_ready - t_bias_on)/tper

* chop, valid and crossbar
meas tran t_chop1 when v(chop)=vh rise=1
meas tran t_chop2 when v(chop)=vh rise=2
let chop_period_us = (t_chop2 - t_chop1)*1e6
meas tran t_valid_on  when v(valid)=vh rise=2
meas tran t_valid_off when v(valid)=vh fall=2
let valid_width_us = (t_valid_off - t_valid_on)*1e6
meas tran t_xa_open  when v(xa)=vh fall=1
meas tran t_xb_close when v(xb)=vh rise=2
let xbar_gap_us = (t_xb_close - t_xa_open)*1e6

* AZ opens on the same edge as EXC rises
meas tran t_az_open when v(az)=vh fall=1 from=150u
meas tran t_exc_up  when v(exc)=vh rise=1 from=150u
let az_exc_skew_ns = (t_exc_up - t_az_open)*1e9

* falling ACT
let tedge_off = (floor(toff/tclk - 0.5) + 1.5)*tclk
meas tran t_bias_off when v(biasen)=vh fall=1
let off_edges = (t_bias_off - tedge_off)/tclk + 1
meas tran ready_after_off find v(ready) at=630u
meas tran valid_max_off max v(valid) from=615u to=640u

echo "wake_edges = $&wake_edges"
echo "ready_periods = $&ready_periods"
echo "chop_period_us = $&chop_period_us"
echo "valid_width_us = $&valid_width_us"
echo "xbar_gap_us = $&xbar_gap_us"
echo "az_exc_skew_ns = $&az_exc_skew_ns"
echo "off_edges = $&off_edges"
.endc

.end
