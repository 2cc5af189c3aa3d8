* stray.sp  Reading shift when the stray capacitances grow
* ============================================================================
* stray.sp                   Reading shift when the stray capacitances grow
* ============================================================================
* One pair a stage, dC = 4 pF: stage 0 Cp1 20 pF, Cp2 0; stage 1 Cp2 20 pF;
* stage 2 Cp1 50 pF, Cp2 0; stage 3 Cp1 50 pF, Cp2 50 pF. Strays are switched
* in during a reset phase, where RST absorbs their charge.

.include ../spice/ardcapreadout.spice
.include ../spice/sequencer_cosim.spice
.include environment.spice

* KLU halves the run time with the sequencer in d_cosim, with the same
* figures (doc/notes/bench-klu.md).
.option klu

.param tact  = 20u
.param cf1 = 1  cf0 = 1
.param c04 = 1  c03 = 0  c02 = 1  c01 = 0  c00 = 0
.param cx0 = 9p  cp1 = 20p  cp2 = 0  gp = 1n

* A pair is the CHOP = 1 sample followed by the CHOP = 0 sample, periods 3
* and 4 first. Each change lands at edge 3.5 of a pair's first period, inside
* the reset phase, and the run ends after the last pair's second sample.
.param tperiod = {16/128k}
.param tpair0  = 328.1u
.param tstop   = {tpair0 + 8*tperiod}

* stray steps
Vstage stage 0 PWL(0 0 {tpair0+2*tperiod} 0 {tpair0+2*tperiod+10n} 1
+                 {tpair0+4*tperiod} 1 {tpair0+4*tperiod+10n} 2
+                 {tpair0+6*tperiod} 2 {tpair0+6*tperiod+10n} 3)
Bcp2a  cp2a_on 0 V = (v(stage) > 0.5 && v(stage) < 1.5) || v(stage) > 2.5 ? 1 : 0
Bcp2b  cp2b_on 0 V = v(stage) > 2.5 ? 1 : 0
Bcp1b  cp1b_on 0 V = v(stage) > 1.5 ? 1 : 0
Scp2a  sns  cp2a cp2a_on 0 stray_switch
Ccp2a  cp2a 0 20p
Scp2b  sns  cp2b cp2b_on 0 stray_switch
Ccp2b  cp2b 0 30p
Scp1b  exc  cp1b cp1b_on 0 stray_switch
Ccp1b  cp1b 0 30p
.model stray_switch sw vt=0.5 ron=1 roff=1e14

.tran 20n {tstop} 0 100n
.save v(valid_adc) v(chop) v(ready) v(adc) v(stage)

.control
run
wrdata stray.dat v(valid_adc) v(chop) v(ready) v(adc) v(stage)
.endc
.end
