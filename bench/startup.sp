* startup.sp                 Bias start-up from enable and supply ramp
* ============================================================================
* startup.sp                 Bias start-up from enable and supply ramp
* ============================================================================

.option method=gear

* ----------------------------------------------------------------------------
* Enable step, supply steady
* ----------------------------------------------------------------------------

VREF  vref 0 {vref}
VDDE  vdde 0 {vdd}
VENE  ene_src  0 PWL(0 0 5u 0 5.01u {vddd})
VENBE enbe_src 0 PWL(0 {vddd} 5u {vddd} 5.01u 0)
RENE  ene_src  ene  1k
RENBE enbe_src enbe 1k
XBE   ibe1 ibe2 ibe3 ene enbe vdde 0 bias
VME   ibe1 loade1 0
XOE1  vref oute1 oute1 loade1 ene enbe vdde 0 ota
XOE2  vref oute2 oute2 ibe2   ene enbe vdde 0 ota
XOE3  vref oute3 oute3 ibe3   ene enbe vdde 0 ota
CLE1  oute1 0 10p
CLE2  oute2 0 10p
CLE3  oute3 0 10p

* ----------------------------------------------------------------------------
* Supply ramps, enable from the power-on reset
* ----------------------------------------------------------------------------
* Both supplies ramp from 0 at 5 us, in 10 us and in 1 ms. The power-on
* reset on the ramped VDDD drives EN, and a kit inverter on the same supply
* gives ENB, as BIASEN would with ACT high from the start.

VDAS  vdda_s 0 PWL(0 0 5u 0 15u {vdd})
VDDS  vddd_s 0 PWL(0 0 5u 0 15u {vddd})
XPS   ens vddd_s 0 por
XIS   ens 0 0 vddd_s vddd_s enbs sky130_fd_sc_hd__inv_1
XBS   ibs1 ibs2 ibs3 ens enbs vdda_s 0 bias
VMS   ibs1 loads1 0
XOS1  vref outs1 outs1 loads1 ens enbs vdda_s 0 ota
XOS2  vref outs2 outs2 ibs2   ens enbs vdda_s 0 ota
XOS3  vref outs3 outs3 ibs3   ens enbs vdda_s 0 ota
CLS1  outs1 0 10p
CLS2  outs2 0 10p
CLS3  outs3 0 10p

VDAL  vdda_l 0 PWL(0 0 5u 0 1005u {vdd})
VDDL  vddd_l 0 PWL(0 0 5u 0 1005u {vddd})
XPL   enl vddd_l 0 por
XIL   enl 0 0 vddd_l vddd_l enbl sky130_fd_sc_hd__inv_1
XBL   ibl1 ibl2 ibl3 enl enbl vdda_l 0 bias
VML   ibl1 loadl1 0
XOL1  vref outl1 outl1 loadl1 enl enbl vdda_l 0 ota
XOL2  vref outl2 outl2 ibl2   enl enbl vdda_l 0 ota
XOL3  vref outl3 outl3 ibl3   enl enbl vdda_l 0 ota
CLL1  outl1 0 10p
CLL2  outl2 0 10p
CLL3  outl3 0 10p

* ----------------------------------------------------------------------------
* Figures
* The EN step counts from the step. A ramp counts from its reset's release
* or from the end of the ramp, whichever is later, because the reference
* follows the supply while it still rises; a bias that failed to start would
* still be far from its final value there. Final values are taken over the
* last 10 us, 195 us after the slow ramp ends.

.csparam vddd_level = {vddd}

.control
save i(vme) i(vms) i(vml) i(vdde) v(ens) v(enl)
tran 10n 1200u 0 0.2u

let ie = -i(vme)
let is = -i(vms)
let il = -i(vml)
meas tran ie_final avg ie from=1190u to=1200u
meas tran is_final avg is from=1190u to=1200u
meas tran il_final avg il from=1190u to=1200u
meas tran idd_final avg i(vdde) from=1190u to=1200u

* enable of each case
let half = vddd_level/2
meas tran ts_enable when v(ens)=half rise=1
meas tran tl_enable when v(enl)=half rise=1

let erre = abs(ie / ie_final - 1)
let errs = abs(is / is_final - 1)
let errl = abs(il / il_final - 1)
meas tran te when erre=0.01 cross=last
meas tran ts when errs=0.01 cross=last
meas tran tl when errl=0.01 cross=last

let release_ramp_us   = (ts - ts_enable) * 1e6
let release_ramp1m_us = (tl - tl_enable) * 1e6
let start_s = ts_enable
if start_s < 15u
  let start_s = 15u
end
let start_l = tl_enable
if start_l < 1005u
  let start_l = 1005u
end
let settle_en_us     = (te - 5u) * 1e6
let settle_ramp_us   = (ts - start_s) * 1e6
let settle_ramp1m_us = (tl - start_l) * 1e6
if settle_ramp_us < 0
  let settle_ramp_us = 0
end
if settle_ramp1m_us < 0
  let settle_ramp1m_us = 0
end
let enable_ramp_us   = (ts_enable - 5u) * 1e6
let enable_ramp1m_us = (tl_enable - 5u) * 1e6
let settle_us = settle_en_us
if settle_ramp_us > settle_us
  let settle_us = settle_ramp_us
end
if settle_ramp1m_us > settle_us
  let settle_us = settle_ramp1m_us
end
let final_en_ua     = ie_final * 1e6
let final_ramp_ua   = is_final * 1e6
let final_ramp1m_ua = il_final * 1e6
let idd_bias_ota_ua = -idd_final * 1e6
print settle_en_us settle_ramp_us settle_ramp1m_us settle_us
print enable_ramp_us enable_ramp1m_us release_ramp_us release_ramp1m_us
print final_en_ua final_ramp_ua final_ramp1m_ua
print idd_bias_ota_ua
.endc
.end
