* phase_delay.sp  Switch drive delays, break-before-make gaps and level shift
* ============================================================================
* phase_delay.sp            Switch drive delays, gaps and level shift
* ============================================================================

.include $ROOT/spice/switch_drive.spice

* ----------------------------------------------------------------------------
* Supplies, VREF pin with its decoupling
* ----------------------------------------------------------------------------
* The loads have their own VDDA source, so i(vdda) and i(vddd) are the
* drive's alone.
vdda   vdda   0     {vdd}
vddd   vddd   0     {vddd}
vload  vload  0     {vdd}
vrsrc  vrsrc  0     {vref}
rref   vrsrc  vref  100
cref   vref   0     100n

* ----------------------------------------------------------------------------
* Sequencer outputs at VDDD, 1 kohm with 10 ns edges
* ----------------------------------------------------------------------------
* RST and EXC change on one edge, as the sequencer does at edge 7. AZ opens
* a cycle earlier in the sequencer but falls on the same edge here, the
* tightest case. Every C0 bit is set, so all five reference groups switch.
vexc   excs   0  pulse(0 {vddd} 2u 10n 10n 4u 10u)
vaz    azs    0  pulse({vddd} 0 2u 10n 10n 4u 10u)
vrst   rsts   0  pulse({vddd} 0 2u 10n 10n 4u 10u)
rexc   excs   exc  1k
raz    azs    az   1k
rrst   rsts   rst  1k
vhi    hi     0  {vddd}
vlo    lo     0  0

* ----------------------------------------------------------------------------
* Drive under test
* ----------------------------------------------------------------------------
*  AZ RST EXC XA XB EN CFS1 CFS2 CFS3 C0S0..C0S4 VALIDI READYI CHOPI
x1 az rst exc hi lo hi hi lo lo hi hi hi hi hi lo lo lo
+  rstd rstdb xad xadb xbd xbdb end endb cf1d cf1db cf2d cf2db cf3d cf3db
+  azon azonb azoff azoffb exon exonb exoff g0on g0off g0offb g1on g1off
+  g1offb g2on g2off g2offb g3on g3off g3offb g4on g4off g4offb valid ready
+  chop
+  vdda 0 vddd 0 switch_drive

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Both excitation drivers (sensor and Coff), the reference array and the
* difference amplifier's AZ switches hang on their real lines with the wire
* estimates of the macro. Every other line gets 0.3 pF of gates and wire.
xexc   excpin  exon  exonb  exoff  vref  vload  0  exc_driver
cexc   excpin  0     70p
xoff   offbot  exon  exonb  exoff  vref  vload  0  exc_driver
coff   offbot  0     0.75p
xref   vref g0on g0off g0offb g1on g1off g1offb g2on g2off g2offb
+      g3on g3off g3offb g4on g4off g4offb vref vload 0 cref_array
xaz    vref  vref  azon   azonb   azoff  azoffb  vref  vload  0  tswitch_az
xfbref fb    vref  azon   azonb   vload  0  tgate_sig
xfbout fb    vref  azoff  azoffb  vload  0  tgate_sig
cw1  azon   0 30f
cw2  azonb  0 30f
cw3  azoff  0 30f
cw4  azoffb 0 30f
cw5  exon   0 30f
cw6  exonb  0 30f
cw7  exoff  0 30f
cl1  rstd   0 0.3p
cl2  rstdb  0 0.3p
cl3  xad    0 0.3p
cl4  xadb   0 0.3p
cl5  xbd    0 0.3p
cl6  xbdb   0 0.3p
cl7  end    0 0.3p
cl8  endb   0 0.3p
cl9  cf1d   0 0.3p
cl10 cf1db  0 0.3p
cl11 valid  0 3p
cl12 ready  0 3p
cl13 chop   0 3p

* ----------------------------------------------------------------------------
* Power-up with every sequencer output low
* ----------------------------------------------------------------------------
* Both supplies ramp from 0 in 5 us while the sequencer is held in reset.
* Every drive must come up in its off state.
vpua   pu_vdda 0  pwl(0 0 0.1u 0 5.1u {vdd})
vpud   pu_vddd 0  pwl(0 0 0.1u 0 5.1u {vddd})
x2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+  pu_rstd pu_rstdb pu_xad pu_xadb pu_xbd pu_xbdb pu_end pu_endb pu_cf1d
+  pu_cf1db pu_cf2d pu_cf2db pu_cf3d pu_cf3db pu_azon pu_azonb pu_azoff
+  pu_azoffb pu_exon pu_exonb pu_exoff pu_g0on pu_g0off pu_g0offb pu_g1on
+  pu_g1off pu_g1offb pu_g2on pu_g2off pu_g2offb pu_g3on pu_g3off pu_g3offb
+  pu_g4on pu_g4off pu_g4offb pu_valid pu_ready pu_chop
+  pu_vdda 0 pu_vddd 0 switch_drive

* ----------------------------------------------------------------------------
* Level shifter at the supply crossings
* ----------------------------------------------------------------------------
* VDDD and VDDA are set apart to the ends of their range, 1.62 V and 1.98 V
* each way, at the corner's process and temperature. The input edges are
* fast so that the delay is the shifter's own.
.param vlow  = 1.62
.param vhigh = 1.98
vup_d    up_vddd    0  {vlow}
vup_a    up_vdda    0  {vhigh}
vdown_d  down_vddd  0  {vhigh}
vdown_a  down_vdda  0  {vlow}
vup_in   up_src     0  pulse(0 {vlow} 2u 0.2n 0.2n 4u 10u)
vdown_in down_src   0  pulse(0 {vhigh} 2u 0.2n 0.2n 4u 10u)
rup_in   up_src     up_in    1k
rdown_in down_src   down_in  1k
xup      up_in    up_out    up_vddd    0  up_vdda    0  level_shifter
xdown    down_in  down_out  down_vddd  0  down_vdda  0  level_shifter
cup      up_out    0  10f
cdown    down_out  0  10f

.control
set num_threads=1
save v(exc) v(azon) v(azonb) v(azoff) v(azoffb) v(exon) v(exonb) v(exoff)
save v(rstd) v(rstdb) v(g0on) v(g0off) v(g0offb) v(g1on) v(g1off) v(g1offb)
save v(g2on) v(g2off) v(g2offb) v(g3on) v(g3off) v(g3offb) v(g4on) v(g4off)
save v(g4offb) v(xref.bot4) v(vref) v(vdda) v(vddd) i(vdda) i(vddd)
save v(up_in) v(up_out) v(down_in) v(down_out) v(up_vddd) v(up_vdda)
save v(pu_azon) v(pu_azoffb) v(pu_exon) v(pu_rstd) v(pu_xad) v(pu_xbd)
save v(pu_end) v(pu_cf1d) v(pu_cf2d) v(pu_cf3d) v(pu_g0on) v(pu_g1on)
save v(pu_g2on) v(pu_g3on) v(pu_g4on) v(pu_g0offb) v(pu_g1offb)
save v(pu_g2offb) v(pu_g3offb) v(pu_g4offb) v(pu_azonb) v(pu_azoff)
save v(pu_exonb) v(pu_exoff) v(pu_rstdb) v(pu_xadb) v(pu_xbdb) v(pu_endb)
save v(pu_cf1db) v(pu_cf2db) v(pu_cf3db) v(pu_g0off) v(pu_g1off)
save v(pu_g2off) v(pu_g3off) v(pu_g4off) v(pu_vdda)
* With the default truncation tolerance the gaps came out up to 1 ns short
* of a run with a 50 ps step. trtol = 1 agrees with that run within 20 ps.
option trtol=1
tran 1n 10u

let supply   = vecmax(v(vdda))
let in_half  = 0.5 * vecmax(v(vddd))
let half     = 0.5 * supply
let low10    = 0.1 * supply
let hi90     = 0.9 * supply

* Delays from the EXC input edge
meas tran t_exc   when v(exc)=in_half  rise=1
meas tran t_excf  when v(exc)=in_half  fall=1
meas tran t_azon  when v(azon)=half    fall=1
meas tran t_exon  when v(exon)=half    rise=1
meas tran t_exonf when v(exon)=half    fall=1
meas tran t_g4    when v(g4on)=half    rise=1
let exc_delay_us  = (t_exon - t_exc) * 1e6
let g4_delay_us   = (t_g4 - t_exc) * 1e6
let exc_fall_ns   = (t_exonf - t_excf) * 1e9
let az_lead_us    = (t_exon - t_azon) * 1e6
print exc_delay_us g4_delay_us exc_fall_ns az_lead_us

* RST switch open before the step
* The RST switch's nfet is off at RSTD = 10 % of VDDA and its pfet at
* RSTDB = 90 %. The step starts when EXON reaches 10 %. Both leads must be
* positive.
meas tran t_rstd  when v(rstd)=low10  fall=1
meas tran t_rstdb when v(rstdb)=hi90  rise=1
meas tran t_exon_r10 when v(exon)=low10 rise=1
let rst_lead_ns   = (t_exon_r10 - t_rstd) * 1e9
let rstb_lead_ns  = (t_exon_r10 - t_rstdb) * 1e9
print rst_lead_ns rstb_lead_ns

* EXON edges, 10 to 90 %
meas tran t_exon_r90 when v(exon)=hi90  rise=1
meas tran t_exon_f90 when v(exon)=hi90  fall=1
meas tran t_exon_f10 when v(exon)=low10 fall=1
let exon_rise_ns = (t_exon_r90 - t_exon_r10) * 1e9
let exon_fall_ns = (t_exon_f10 - t_exon_f90) * 1e9
print exon_rise_ns exon_fall_ns

* 4 pF reference group to within 0.01 % of its 0.9 V step
let band = 0.9 * 1e-4
let ref_low  = abs(v(xref.bot4))
let ref_high = abs(v(xref.bot4) - v(vref))
meas tran t_ref_low  when ref_low=band  cross=last from=2u to=5u
meas tran t_ref_high when ref_high=band cross=last from=6u to=9u
let ref_settle_fall_us = (t_ref_low - t_exc) * 1e6 - exc_delay_us
let ref_settle_rise_us = (t_ref_high - t_excf) * 1e6
print ref_settle_fall_us ref_settle_rise_us

* Break-before-make gaps
* A gap runs from the last switch of the breaking side turning off to the
* first of the making side turning on, with an nfet gate at 10 % of VDDA
* and a pfet gate at 90 % taken as the edge of conduction.
* ex rise
meas tran t_ex_rise_b0 when v(exoff)=low10 fall=1 td=1u
meas tran t_ex_rise_m0 when v(exon)=low10 rise=1 td=1u
meas tran t_ex_rise_m1 when v(exonb)=hi90 fall=1 td=1u
let t_ex_rise_m = t_ex_rise_m0 gt t_ex_rise_m1 ? t_ex_rise_m1 : t_ex_rise_m0
let ex_gap_rise_ns = (t_ex_rise_m - t_ex_rise_b0) * 1e9
* ex fall
meas tran t_ex_fall_b0 when v(exon)=low10 fall=1 td=5u
meas tran t_ex_fall_b1 when v(exonb)=hi90 rise=1 td=5u
meas tran t_ex_fall_m0 when v(exoff)=low10 rise=1 td=5u
let t_ex_fall_b = t_ex_fall_b0 gt t_ex_fall_b1 ? t_ex_fall_b0 : t_ex_fall_b1
let ex_gap_fall_ns = (t_ex_fall_m0 - t_ex_fall_b) * 1e9
* az fall
meas tran t_az_fall_b0 when v(azon)=low10 fall=1 td=1u
meas tran t_az_fall_b1 when v(azonb)=hi90 rise=1 td=1u
meas tran t_az_fall_m0 when v(azoff)=low10 rise=1 td=1u
meas tran t_az_fall_m1 when v(azoffb)=hi90 fall=1 td=1u
let t_az_fall_b = t_az_fall_b0 gt t_az_fall_b1 ? t_az_fall_b0 : t_az_fall_b1
let t_az_fall_m = t_az_fall_m0 gt t_az_fall_m1 ? t_az_fall_m1 : t_az_fall_m0
let az_gap_fall_ns = (t_az_fall_m - t_az_fall_b) * 1e9
* az rise
meas tran t_az_rise_b0 when v(azoff)=low10 fall=1 td=5u
meas tran t_az_rise_b1 when v(azoffb)=hi90 rise=1 td=5u
meas tran t_az_rise_m0 when v(azon)=low10 rise=1 td=5u
meas tran t_az_rise_m1 when v(azonb)=hi90 fall=1 td=5u
let t_az_rise_b = t_az_rise_b0 gt t_az_rise_b1 ? t_az_rise_b0 : t_az_rise_b1
let t_az_rise_m = t_az_rise_m0 gt t_az_rise_m1 ? t_az_rise_m1 : t_az_rise_m0
let az_gap_rise_ns = (t_az_rise_m - t_az_rise_b) * 1e9
* g0 rise
meas tran t_g0_rise_b0 when v(g0off)=low10 fall=1 td=1u
meas tran t_g0_rise_b1 when v(g0offb)=hi90 rise=1 td=1u
meas tran t_g0_rise_m0 when v(g0on)=low10 rise=1 td=1u
let t_g0_rise_b = t_g0_rise_b0 gt t_g0_rise_b1 ? t_g0_rise_b0 : t_g0_rise_b1
let g0_gap_rise_ns = (t_g0_rise_m0 - t_g0_rise_b) * 1e9
* g0 fall
meas tran t_g0_fall_b0 when v(g0on)=low10 fall=1 td=5u
meas tran t_g0_fall_m0 when v(g0off)=low10 rise=1 td=5u
meas tran t_g0_fall_m1 when v(g0offb)=hi90 fall=1 td=5u
let t_g0_fall_m = t_g0_fall_m0 gt t_g0_fall_m1 ? t_g0_fall_m1 : t_g0_fall_m0
let g0_gap_fall_ns = (t_g0_fall_m - t_g0_fall_b0) * 1e9
* g1 rise
meas tran t_g1_rise_b0 when v(g1off)=low10 fall=1 td=1u
meas tran t_g1_rise_b1 when v(g1offb)=hi90 rise=1 td=1u
meas tran t_g1_rise_m0 when v(g1on)=low10 rise=1 td=1u
let t_g1_rise_b = t_g1_rise_b0 gt t_g1_rise_b1 ? t_g1_rise_b0 : t_g1_rise_b1
let g1_gap_rise_ns = (t_g1_rise_m0 - t_g1_rise_b) * 1e9
* g1 fall
meas tran t_g1_fall_b0 when v(g1on)=low10 fall=1 td=5u
meas tran t_g1_fall_m0 when v(g1off)=low10 rise=1 td=5u
meas tran t_g1_fall_m1 when v(g1offb)=hi90 fall=1 td=5u
let t_g1_fall_m = t_g1_fall_m0 gt t_g1_fall_m1 ? t_g1_fall_m1 : t_g1_fall_m0
let g1_gap_fall_ns = (t_g1_fall_m - t_g1_fall_b0) * 1e9
* g2 rise
meas tran t_g2_rise_b0 when v(g2off)=low10 fall=1 td=1u
meas tran t_g2_rise_b1 when v(g2offb)=hi90 rise=1 td=1u
meas tran t_g2_rise_m0 when v(g2on)=low10 rise=1 td=1u
let t_g2_rise_b = t_g2_rise_b0 gt t_g2_rise_b1 ? t_g2_rise_b0 : t_g2_rise_b1
let g2_gap_rise_ns = (t_g2_rise_m0 - t_g2_rise_b) * 1e9
* g2 fall
meas tran t_g2_fall_b0 when v(g2on)=low10 fall=1 td=5u
meas tran t_g2_fall_m0 when v(g2off)=low10 rise=1 td=5u
meas tran t_g2_fall_m1 when v(g2offb)=hi90 fall=1 td=5u
let t_g2_fall_m = t_g2_fall_m0 gt t_g2_fall_m1 ? t_g2_fall_m1 : t_g2_fall_m0
let g2_gap_fall_ns = (t_g2_fall_m - t_g2_fall_b0) * 1e9
* g3 rise
meas tran t_g3_rise_b0 when v(g3off)=low10 fall=1 td=1u
meas tran t_g3_rise_b1 when v(g3offb)=hi90 rise=1 td=1u
meas tran t_g3_rise_m0 when v(g3on)=low10 rise=1 td=1u
let t_g3_rise_b = t_g3_rise_b0 gt t_g3_rise_b1 ? t_g3_rise_b0 : t_g3_rise_b1
let g3_gap_rise_ns = (t_g3_rise_m0 - t_g3_rise_b) * 1e9
* g3 fall
meas tran t_g3_fall_b0 when v(g3on)=low10 fall=1 td=5u
meas tran t_g3_fall_m0 when v(g3off)=low10 rise=1 td=5u
meas tran t_g3_fall_m1 when v(g3offb)=hi90 fall=1 td=5u
let t_g3_fall_m = t_g3_fall_m0 gt t_g3_fall_m1 ? t_g3_fall_m1 : t_g3_fall_m0
let g3_gap_fall_ns = (t_g3_fall_m - t_g3_fall_b0) * 1e9
* g4 rise
meas tran t_g4_rise_b0 when v(g4off)=low10 fall=1 td=1u
meas tran t_g4_rise_b1 when v(g4offb)=hi90 rise=1 td=1u
meas tran t_g4_rise_m0 when v(g4on)=low10 rise=1 td=1u
let t_g4_rise_b = t_g4_rise_b0 gt t_g4_rise_b1 ? t_g4_rise_b0 : t_g4_rise_b1
let g4_gap_rise_ns = (t_g4_rise_m0 - t_g4_rise_b) * 1e9
* g4 fall
meas tran t_g4_fall_b0 when v(g4on)=low10 fall=1 td=5u
meas tran t_g4_fall_m0 when v(g4off)=low10 rise=1 td=5u
meas tran t_g4_fall_m1 when v(g4offb)=hi90 fall=1 td=5u
let t_g4_fall_m = t_g4_fall_m0 gt t_g4_fall_m1 ? t_g4_fall_m1 : t_g4_fall_m0
let g4_gap_fall_ns = (t_g4_fall_m - t_g4_fall_b0) * 1e9

let gap_min_ns = ex_gap_rise_ns
let gap_min_ns = gap_min_ns gt ex_gap_fall_ns ? ex_gap_fall_ns : gap_min_ns
let gap_min_ns = gap_min_ns gt az_gap_fall_ns ? az_gap_fall_ns : gap_min_ns
let gap_min_ns = gap_min_ns gt az_gap_rise_ns ? az_gap_rise_ns : gap_min_ns
let gap_min_ns = gap_min_ns gt g0_gap_rise_ns ? g0_gap_rise_ns : gap_min_ns
let gap_min_ns = gap_min_ns gt g0_gap_fall_ns ? g0_gap_fall_ns : gap_min_ns
let gap_min_ns = gap_min_ns gt g1_gap_rise_ns ? g1_gap_rise_ns : gap_min_ns
let gap_min_ns = gap_min_ns gt g1_gap_fall_ns ? g1_gap_fall_ns : gap_min_ns
let gap_min_ns = gap_min_ns gt g2_gap_rise_ns ? g2_gap_rise_ns : gap_min_ns
let gap_min_ns = gap_min_ns gt g2_gap_fall_ns ? g2_gap_fall_ns : gap_min_ns
let gap_min_ns = gap_min_ns gt g3_gap_rise_ns ? g3_gap_rise_ns : gap_min_ns
let gap_min_ns = gap_min_ns gt g3_gap_fall_ns ? g3_gap_fall_ns : gap_min_ns
let gap_min_ns = gap_min_ns gt g4_gap_rise_ns ? g4_gap_rise_ns : gap_min_ns
let gap_min_ns = gap_min_ns gt g4_gap_fall_ns ? g4_gap_fall_ns : gap_min_ns
print ex_gap_rise_ns ex_gap_fall_ns az_gap_fall_ns az_gap_rise_ns
print g0_gap_rise_ns g0_gap_fall_ns g1_gap_rise_ns g1_gap_fall_ns
print g2_gap_rise_ns g2_gap_fall_ns g3_gap_rise_ns g3_gap_fall_ns
print g4_gap_rise_ns g4_gap_fall_ns
print gap_min_ns

* Level shifter at the crossings, half input swing to half output swing
let low_half  = 0.5 * vecmax(v(up_vddd))
let high_half = 0.5 * vecmax(v(up_vdda))
meas tran t_up_in_r   when v(up_in)=low_half     rise=1
meas tran t_up_in_f   when v(up_in)=low_half     fall=1
meas tran t_up_out_r  when v(up_out)=high_half   rise=1
meas tran t_up_out_f  when v(up_out)=high_half   fall=1
meas tran t_dn_in_r   when v(down_in)=high_half  rise=1
meas tran t_dn_in_f   when v(down_in)=high_half  fall=1
meas tran t_dn_out_r  when v(down_out)=low_half  rise=1
meas tran t_dn_out_f  when v(down_out)=low_half  fall=1
let ls_up_rise_ns   = (t_up_out_r - t_up_in_r) * 1e9
let ls_up_fall_ns   = (t_up_out_f - t_up_in_f) * 1e9
let ls_down_rise_ns = (t_dn_out_r - t_dn_in_r) * 1e9
let ls_down_fall_ns = (t_dn_out_f - t_dn_in_f) * 1e9
print ls_up_rise_ns ls_up_fall_ns ls_down_rise_ns ls_down_fall_ns

* Static current of the drive, a microsecond after the last edge
meas tran idle_vdda avg i(vdda) from=9u to=10u
meas tran idle_vddd avg i(vddd) from=9u to=10u
let drive_idle_na = -(idle_vdda + idle_vddd) * 1e9
print drive_idle_na

* Drives after the power-up ramp, worst distance from the off level
let final = length(time) - 1
let pu_supply = v(pu_vdda)[final]
let off_state_error_v = 0
foreach node azon azoffb exon rstd xad xbd end cf1d cf2d cf3d g0on g1on g2on g3on g4on g0offb g1offb g2offb g3offb g4offb
  let distance = v(pu_{$node})[final]
  let off_state_error_v = off_state_error_v gt distance ? off_state_error_v : distance
end
foreach node azonb azoff exonb exoff rstdb xadb xbdb endb cf1db cf2db cf3db g0off g1off g2off g3off g4off
  let distance = pu_supply - v(pu_{$node})[final]
  let off_state_error_v = off_state_error_v gt distance ? off_state_error_v : distance
end
print off_state_error_v
.endc
.end
