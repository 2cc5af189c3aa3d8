* residual.sp  Pair-averaged reading with Cx equal to Cref
* ============================================================================
* residual.sp                Pair-averaged reading with Cx equal to Cref
* ============================================================================
* Cx is the kit's nominal value of the 20 reference units that C0 = 20
* selects, from the same area rule at the corner. Stage 0 has Gp = 1 nS and
* stage 1 has none, one pair each. The residual rows read stage 0 alone
* (npairs = 1); row dr1_gp_leakage sets npairs = 2 and reads both.

.include ../spice/ardcapreadout.spice
.include ../spice/sequencer_cosim.spice
.include environment.spice

* KLU halves the run time with the sequencer in d_cosim, with the same
* figures (doc/notes/bench-klu.md).
.option klu

.param tact  = 20u
.param cf1 = 1  cf0 = 1
.param c04 = 1  c03 = 0  c02 = 1  c01 = 0  c00 = 0
.param unit_side = 11.03
.param cunit = {sw_cap_mim_ca*(unit_side + sw_cap_mim_dw*1e6)*(unit_side + sw_cap_mim_dw*1e6)}
.param cx0 = {20*cunit}  cp1 = 20p  cp2 = 20p  gp = 0

* A pair is the CHOP = 1 sample followed by the CHOP = 0 sample, periods 3
* and 4 first. Each change lands at edge 3.5 of a pair's first period, inside
* the reset phase, and the run ends after the last pair's second sample.
.param tperiod = {16/128k}
.param tpair0  = 328.1u
.param npairs  = 1
.param nrun    = {npairs}
.param tstop   = {tpair0 + 2*nrun*tperiod}

* shunt leakage for stage 0 only
Vstage stage 0 PWL(0 0 {tpair0+2*tperiod} 0 {tpair0+2*tperiod+10n} 1)
Bgp    gp_on 0 V = v(stage) < 0.5 ? 1 : 0
Sgp    exc gp_node gp_on 0 gp_switch
Rgp1   gp_node sns 1G
.model gp_switch sw vt=0.5 ron=1 roff=1e14

.tran 20n {tstop} 0 100n
.save v(valid_adc) v(chop) v(ready) v(adc) v(stage)
.meas tran cx0_pf param='cx0*1e12'

.control
run
wrdata residual.dat v(valid_adc) v(chop) v(ready) v(adc) v(stage)
.endc
.end
