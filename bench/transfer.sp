* transfer.sp  Pair-averaged transfer for dC = 0 to 4 pF
* ============================================================================
* transfer.sp                Pair-averaged transfer for dC = 0 to 4 pF
* ============================================================================

.include ../spice/ardcapreadout.spice
.include ../spice/sequencer_cosim.spice
.include environment.spice

* KLU halves the run time with the sequencer in d_cosim, with the same
* figures (doc/notes/bench-klu.md).
.option klu

.param tact  = 20u
.param cf1 = 1  cf0 = 1
.param c04 = 1  c03 = 0  c02 = 1  c01 = 0  c00 = 0
.param cx0 = 5p  cp1 = 20p  cp2 = 20p  gp = 1n

* A pair is the CHOP = 1 sample followed by the CHOP = 0 sample, periods 3
* and 4 first. Each change lands at edge 3.5 of a pair's first period, inside
* the reset phase, and the run ends after the last pair's second sample.
.param tperiod = {16/128k}
.param tpair0  = 328.1u
.param tstop   = {tpair0 + 10*tperiod}

* sensor steps
* Each 1 pF step moves its free plate from SNS to EXC during a reset phase,
* so the charge it brings is absorbed by the closed RST switch.
Vdc    dc 0 PWL(0 0 {tpair0+2*tperiod} 0 {tpair0+2*tperiod+10n} 1
+              {tpair0+4*tperiod} 1 {tpair0+4*tperiod+10n} 2
+              {tpair0+6*tperiod} 2 {tpair0+6*tperiod+10n} 3
+              {tpair0+8*tperiod} 3 {tpair0+8*tperiod+10n} 4)
Bndc   ndc 0 V = 10 - v(dc)
Cstep1 step1 sns 1p
Son1   step1 exc dc 0 step1_on
Soff1  step1 sns ndc 0 step1_off
Cstep2 step2 sns 1p
Son2   step2 exc dc 0 step2_on
Soff2  step2 sns ndc 0 step2_off
Cstep3 step3 sns 1p
Son3   step3 exc dc 0 step3_on
Soff3  step3 sns ndc 0 step3_off
Cstep4 step4 sns 1p
Son4   step4 exc dc 0 step4_on
Soff4  step4 sns ndc 0 step4_off
.model step1_on  sw vt=0.5 ron=1 roff=1e14
.model step1_off sw vt=9.5 ron=1 roff=1e14
.model step2_on  sw vt=1.5 ron=1 roff=1e14
.model step2_off sw vt=8.5 ron=1 roff=1e14
.model step3_on  sw vt=2.5 ron=1 roff=1e14
.model step3_off sw vt=7.5 ron=1 roff=1e14
.model step4_on  sw vt=3.5 ron=1 roff=1e14
.model step4_off sw vt=6.5 ron=1 roff=1e14

* ADC hold moved 1 ns earlier and later, seen by 10 fF probes on OUT
Aearly_delay valid_d valid_early_d early_lag
Alate_delay  valid_d valid_late_d  late_lag
Aprobe_out   [valid_early_d valid_late_d] [valid_early valid_late] adc_out
.model early_lag d_buffer rise_delay={adc_delay-1n} fall_delay={adc_delay-1n}
.model late_lag  d_buffer rise_delay={adc_delay+1n} fall_delay={adc_delay+1n}
Searly out probe_early valid_early 0 adc_switch
Cearly probe_early 0 10f
Slate  out probe_late valid_late 0 adc_switch
Clate  probe_late 0 10f

.tran 20n {tstop} 0 100n
.save v(valid_adc) v(chop) v(ready) v(adc) v(dc) v(probe_early) v(probe_late)

.control
run
wrdata transfer.dat v(valid_adc) v(chop) v(ready) v(adc) v(dc) v(probe_early) v(probe_late)
echo "cx0_pf = 5"
echo "cp1_pf = 20"
echo "cp2_pf = 20"
.endc
.end
