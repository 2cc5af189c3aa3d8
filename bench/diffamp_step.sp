* diffamp_step.sp  Gain and offset step of the difference amplifier
* ============================================================================
* diffamp_step.sp           Gain and offset step of the difference amplifier
* ============================================================================

.include $ROOT/spice/diff_amp.spice
.include $ROOT/spice/switch_drive.spice

* ----------------------------------------------------------------------------
* Supplies, VREF pin with its decoupling, bias
* ----------------------------------------------------------------------------
vdd    vdd    0     {vdd}
vddd   vddd   0     {vddd}
vrsrc  vrsrc  0     {vref}
rref   vrsrc  vref  100
cref   vref   0     100n
ibias1 ibias1 0     1u
ibias2 ibias2 0     1u

* ----------------------------------------------------------------------------
* Sequencer lines at VDDD, 1 kohm with 10 ns edges
* ----------------------------------------------------------------------------
* The run starts between edges 2 and 7 with AZ closed and EXC low. AZ opens
* and EXC rises at edge 7, VALID is high from edge 11 to edge 15.
.param tclk = 7.8125u
vaz    azs   0  pwl(0 {vddd} {7*tclk} {vddd} {7*tclk+10n} 0)
vexc   excs  0  pwl(0 0 {7*tclk} 0 {7*tclk+10n} {vddd})
vval   vals  0  pwl(0 0 {11*tclk} 0 {11*tclk+10n} {vddd} {15*tclk} {vddd} {15*tclk+10n} 0)
raz    azs   az   1k
rexc   excs  exc  1k
rval   vals  validi 1k
vlo    lo    0  0
vhi    hi    0  {vddd}

xdrv az lo exc lo lo hi lo lo lo lo lo lo lo lo validi lo lo
+    rstd rstdb xad xadb xbd xbdb end endb cf1d cf1db cf2d cf2db cf3d cf3db
+    azon azonb azoff azoffb exon exonb exoff g0on g0off g0offb g1on g1off g1offb
+    g2on g2off g2offb g3on g3off g3offb g4on g4off g4offb valid ready chop
+    vdd 0 vddd 0 switch_drive

* ----------------------------------------------------------------------------
* Converter outputs, 1 kohm sources with 8 us ramps
* ----------------------------------------------------------------------------
* Amplifier 1 sees a sensor step of -0.3375 V and a reference step of
* +0.28125 V (Cx = 6 pF, Cref = 5 pF, Cf = 16 pF). Amplifier 2 sees none, so
* the difference of the outputs gives the gain without the Coff term. The
* ramps last about as long as a converter's output takes to slew, because a
* 1 us ramp made the amplifier slew harder than in the macro and read 0.05 %
* more gain error at slow_cold (doc/notes/model-block-slewing.md).
.param tstep = {7*tclk + 0.5u}
vina   inas  0  pwl(0 {vref} {tstep} {vref} {tstep+8u} {vref-0.3375})
vinb   inbs  0  pwl(0 {vref} {tstep} {vref} {tstep+8u} {vref+0.28125})
rina   inas  ina  1k
rinb   inbs  inb  1k
vin0   in0s  0  {vref}
rin0a  in0s  in0a 1k
rin0b  in0s  in0b 1k

* ----------------------------------------------------------------------------
* Amplifiers
* ----------------------------------------------------------------------------
xda1   ina  inb  out1 ibias1 end endb azon azonb azoff azoffb exon exonb exoff
+      vref vdd 0 diff_amp
xda2   in0a in0b out2 ibias2 end endb azon azonb azoff azoffb exon exonb exoff
+      vref vdd 0 diff_amp

* ----------------------------------------------------------------------------
* ADC sampling load on amplifier 1
* ----------------------------------------------------------------------------
* 10 pF through 1 kohm while VALID is high, discharged while it is low.
.model adcsw  sw vt=0.9 vh=0.05 ron=1k roff=1e12
.model adcdis sw vt=0.9 vh=0.05 ron=1k roff=1e12
sadc   out1  adc  valid 0 adcsw
sdis   adc   0    0 valid adcdis
cadc   adc   0    10p
cload2 out2  0    10p

.control
set num_threads=1
save v(out1) v(out2) v(adc) v(vref) v(ina) v(inb) v(in0a)
tran 5n 118u 0 10n
meas tran o1     find v(out1) at=85.8u
meas tran o2     find v(out2) at=85.8u
meas tran dina   find v(ina)  at=85.8u
meas tran dinb   find v(inb)  at=85.8u
meas tran din0   find v(in0a) at=85.8u
meas tran adc_v  find v(adc)  at=117.1u
meas tran o1_end find v(out1) at=117.1u
meas tran vr     find v(vref) at=85.8u
let gain         = -(o1 - o2) / ((dina - din0) + (dinb - din0))
let gain_error_pct = 100 * (gain / 2 - 1)
let offset_error_mv = 1000 * (o2 - 0.75 * vr)
let adc_error_mv  = 1000 * (adc_v - o1)
print gain gain_error_pct offset_error_mv adc_error_mv o1 o2
.endc
.end
