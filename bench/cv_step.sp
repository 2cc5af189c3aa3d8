* cv_step.sp  Steps of a C-V converter with the sensor and with Cref
* ============================================================================
* cv_step.sp                Steps of a C-V converter with the sensor and with Cref
* ============================================================================

.include $ROOT/spice/switch_drive.spice

* ----------------------------------------------------------------------------
* Supplies, VREF pin with its decoupling, bias
* ----------------------------------------------------------------------------
vdd    vdd    0     {vdd}
vddd   vddd   0     {vddd}
vrsrc  vrsrc  0     {vref}
rref   vrsrc  vref  100
cref   vref   0     100n
ibias  ibias  0     1u
ibref  ibref  0     1u

* ----------------------------------------------------------------------------
* Sequencer lines at VDDD, 1 kohm with 10 ns edges
* ----------------------------------------------------------------------------
* One period from edge 0, 7.8125 us a clock. RST closes before the run and
* opens at edge 6, EXC falls at edge 2 and rises at edge 7. C0 = 20 sets the
* reference array's bits 4 and 2, whose drive steps the other way.
.param tclk = 7.8125u
vrst   rsts  0  pwl(0 {vddd} {6*tclk} {vddd} {6*tclk+10n} 0)
vexc   excs  0  pwl(0 {vddd} {2*tclk} {vddd} {2*tclk+10n} 0 {7*tclk} 0 {7*tclk+10n} {vddd})
rrst   rsts  rst  1k
rexc   excs  exc  1k
vlo    lo    0  0
vhi    hi    0  {vddd}

xdrv az rst exc lo lo hi hi hi hi lo lo hi lo hi lo lo lo
+    rstd rstdb xad xadb xbd xbdb end endb cf1d cf1db cf2d cf2db cf3d cf3db
+    azon azonb azoff azoffb exon exonb exoff g0on g0off g0offb g1on g1off g1offb
+    g2on g2off g2offb g3on g3off g3offb g4on g4off g4offb valid ready chop
+    vdd 0 vddd 0 switch_drive
vaz    az    0  0

* ----------------------------------------------------------------------------
* Sensor model and excitation
* ----------------------------------------------------------------------------
xexc   excpin exon exonb exoff vref vdd 0 exc_driver
cx     excpin sum  9p
cp1    excpin 0    20p
cp2    sum    0    20p

* ----------------------------------------------------------------------------
* Converter, CF = 3, loaded by the difference amplifier's Cs
* ----------------------------------------------------------------------------
xcv    sum out ibias end endb rstd rstdb cf1d cf1db cf2d cf2db cf3d cf3db vref vdd 0 cv_core
cs     out vref 6p

* ----------------------------------------------------------------------------
* Second converter on the reference array, C0 = 20
* ----------------------------------------------------------------------------
* The array's idle units hold their plates at VREF and load the island, as
* in the macro; the crossbar is left out, as it is for the sensor.
xcref  rsns g0on g0off g0offb g1on g1off g1offb g2on g2off g2offb g3on g3off g3offb
+      g4on g4off g4offb vref vdd 0 cref_array
cwrsns rsns 0 60f
xcvref rsns outr ibref end endb rstd rstdb cf1d cf1db cf2d cf2db cf3d cf3db vref vdd 0 cv_core
csref  outr vref 6p

* ----------------------------------------------------------------------------
* Nominal unit capacitor at this corner
* ----------------------------------------------------------------------------
* A lone 0.25 pF unit on a 1 V/us ramp draws 1 uA per pF, so its current
* gives the kit's nominal value with mismatch off.
vramp  ramp  0  pwl(0 0 87u 87)
xunit  ramp  0  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1

.control
set num_threads=1
save v(out) v(outr) v(vref) v(sum) i(vramp)
tran 2n 87u 0 10n
meas tran out_closed find v(out) at=46.8u
meas tran out_reset find v(out) at=54.6u
meas tran out_step  find v(out) at=86u
meas tran vref_step find v(vref) at=86u
meas tran unit_amp   find i(vramp) at=86u
let cf_pf = 64 * abs(unit_amp) * 1e6
meas tran sum_step  find v(sum) at=86u
let step_v     = out_step - out_reset
let ideal_v    = -vref_step * 9 / cf_pf
let step_error_pct = 100 * (step_v / ideal_v - 1)
let rst_injection_mv = 1000 * (out_reset - out_closed)
print out_reset cf_pf step_v ideal_v step_error_pct rst_injection_mv

meas tran ref_closed find v(outr) at=46.8u
meas tran ref_reset  find v(outr) at=54.6u
meas tran ref_end    find v(outr) at=86u
let ref_step_v     = ref_end - ref_reset
let ref_ideal_v    = vref_step * 20 / 64
let ref_step_error_pct = 100 * (ref_step_v / ref_ideal_v - 1)
let ref_rst_injection_mv = 1000 * (ref_reset - ref_closed)
print ref_step_v ref_ideal_v ref_step_error_pct ref_rst_injection_mv
.endc
.end
