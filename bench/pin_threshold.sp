* pin_threshold.sp  Input thresholds of the sequencer's pin cells
* ============================================================================
* pin_threshold.sp          Input thresholds of the digital input pins
* ============================================================================
* The routed sequencer takes ACT, CF, C0 and the reset through one
* clkdlybuf4s15_1 each and CLK through two clkbuf_8. Its cell netlist
* carries both subcircuits.

.include $ROOT/build/gates/sequencer.spice

vddd  vddd  0  {vddd}
vin   in    0  0

xdly  in  0  0  vddd  vddd  dly_out  sky130_fd_sc_hd__clkdlybuf4s15_1
xclk  in  0  0  vddd  vddd  clk_out  sky130_fd_sc_hd__clkbuf_8
cdly  dly_out  0  5f
cclk  clk_out  0  20f

.control
set num_threads=1
save v(vddd) v(in) v(dly_out) v(clk_out)
dc vin 0 2 0.5m

* Input levels at which each output leaves 10 % and reaches 90 % of VDDD
let supply = v(vddd)[0]
let low10  = 0.1 * supply
let half   = 0.5 * supply
let hi90   = 0.9 * supply
meas dc dly_vil   find v(in) when v(dly_out)=low10 rise=1
meas dc dly_vm    find v(in) when v(dly_out)=half  rise=1
meas dc dly_vih   find v(in) when v(dly_out)=hi90  rise=1
meas dc clk_vil   find v(in) when v(clk_out)=low10 rise=1
meas dc clk_vm    find v(in) when v(clk_out)=half  rise=1
meas dc clk_vih   find v(in) when v(clk_out)=hi90  rise=1

* Lowest and highest of both cells, and as fractions of VDDD
let vil_v = dly_vil gt clk_vil ? clk_vil : dly_vil
let vih_v = dly_vih gt clk_vih ? dly_vih : clk_vih
let vil_fraction = vil_v / supply
let vih_fraction = vih_v / supply
print dly_vil dly_vm dly_vih clk_vil clk_vm clk_vih
print vil_v vih_v vil_fraction vih_fraction
.endc
.end
