* core_step.sp  Step of the drawn converter core for a 9 pF sensor
* ============================================================================
* core_step.sp               Step of the drawn converter core, 9 pF sensor
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies, VREF pin with its decoupling, bias
* ----------------------------------------------------------------------------
vdd    vdd    0     {vdd}
vrsrc  vrsrc  0     {vref}
rref   vrsrc  vref  100
cref   vref   0     100n
ibias  ibias  0     1u

* ----------------------------------------------------------------------------
* Drives, 1 kohm with 10 ns edges
* ----------------------------------------------------------------------------
* RST opens at edge 2 and the excitation rises at edge 3. CF = 3 joins all
* three switched groups to OUT.
.param tclk = 7.8125u
vrst   rsts   0  pwl(0 {vdd} {2*tclk} {vdd} {2*tclk+10n} 0)
vrstb  rstbs  0  pwl(0 0 {2*tclk} 0 {2*tclk+10n} {vdd})
rrst   rsts   rstd   1k
rrstb  rstbs  rstdb  1k
vhi    hi     0  {vdd}
vlo    lo     0  0
ren    hi     end    1k
renb   lo     endb   1k
rcf1   hi     cf1d   1k
rcf1b  lo     cf1db  1k
rcf2   hi     cf2d   1k
rcf2b  lo     cf2db  1k
rcf3   hi     cf3d   1k
rcf3b  lo     cf3db  1k

* ----------------------------------------------------------------------------
* Sensor on the summing node, excitation from VSS to VREF
* ----------------------------------------------------------------------------
vexc   excs   0  pwl(0 0 {3*tclk} 0 {3*tclk+10n} {vref})
rexc   excs   exc  100
cx     exc    sum  9p
cp1    exc    0    20p
cp2    sum    0    20p

* ----------------------------------------------------------------------------
* Core, loaded by the difference amplifier's Cs
* ----------------------------------------------------------------------------
xcore  sum out ibias end endb rstd rstdb cf1d cf1db cf2d cf2db cf3d cf3db vref vdd 0 cv_core
cs     out vref 6p

* ----------------------------------------------------------------------------
* Nominal unit capacitor at this corner
* ----------------------------------------------------------------------------
* A lone 0.25 pF unit on a 1 V/us ramp draws 1 uA per pF, so its current
* gives the kit's nominal value with mismatch off.
vramp  ramp  0  pwl(0 0 55u 55)
xunit  ramp  0  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1

.control
set num_threads=1
save v(out) v(vref) v(sum) v(exc) i(vramp)
tran 2n 55u 0 10n
meas tran out_reset  find v(out) at=23.0u
meas tran vref_reset find v(vref) at=23.0u
meas tran exc_low    find v(exc) at=23.0u
meas tran out_step   find v(out) at=54.0u
meas tran exc_high   find v(exc) at=54.0u
meas tran unit_amp   find i(vramp) at=54.0u
let cf_pf = 64 * abs(unit_amp) * 1e6
let step_v  = out_step - out_reset
let ideal_v = -(exc_high - exc_low) * 9 / cf_pf
let step_error_pct = 100 * (step_v / ideal_v - 1)
let reset_offset_mv = 1000 * (out_reset - vref_reset)
* A converter that did not reset to VREF has no valid step.
if abs(reset_offset_mv) > 20
  let step_error_pct = 100
end
print out_reset cf_pf step_v ideal_v reset_offset_mv step_error_pct
.endc
.end
