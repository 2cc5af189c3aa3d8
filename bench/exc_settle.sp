* exc_settle.sp  Settling of the excitation driver into 70 pF
* ============================================================================
* exc_settle.sp             Settling of the excitation driver into 70 pF
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies, VREF pin with its decoupling
* ----------------------------------------------------------------------------
vdd    vdd    0     {vdd}
vrsrc  vrsrc  0     {vref}
rref   vrsrc  vref  100
cref   vref   0     100n

* ----------------------------------------------------------------------------
* Drive, 1 kohm with 10 ns edges
* ----------------------------------------------------------------------------
* The pull-down lets go 20 ns before the VREF gates close, and the gates
* open 20 ns before the pull-down returns, as the break-before-make buffer
* does in a shorter time.
vup    upsrc  0     pulse(0 {vdd} 1.02u 10n 10n 2.98u 8u)
vupb   upbsrc 0     pulse({vdd} 0 1.02u 10n 10n 2.98u 8u)
vdn    dnsrc  0     pulse({vdd} 0 1u 10n 10n 3.03u 8u)
rup    upsrc  up    1k
rupb   upbsrc upb   1k
rdn    dnsrc  dn    1k

* ----------------------------------------------------------------------------
* Driver and load
* ----------------------------------------------------------------------------
* Cx 9 pF, Cp1 50 pF and 11 pF of wiring.
x1     out  up  upb  dn  vref  vdd  0  exc_driver
cload  out  0   70p

.control
set num_threads=1
tran 0.5n 6u
let band = 0.9 * 1e-4
let err_rise = abs(v(out) - v(vref))
let err_fall = abs(v(out))
meas tran t_rise when err_rise=band cross=last from=1u to=4u
meas tran t_fall when err_fall=band cross=last from=4u to=6u
let settle_rise_us = (t_rise - 1.025u) * 1e6
let settle_fall_us = (t_fall - 4.045u) * 1e6
print settle_rise_us settle_fall_us
let settle_us = settle_rise_us gt settle_fall_us ? settle_rise_us : settle_fall_us
print settle_us
.endc
.end
