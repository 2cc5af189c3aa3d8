* ============================================================================
* environment.spice          Sensor, supplies, clock and ADC around the macro
* ============================================================================
* A deck includes this file first and then sets tact, the code bits (cf1 cf0
* c04..c00), cx0, cp1, cp2 and gp, and any default below that it changes,
* because the last .param wins. tglitch and wglitch place a low pulse on ACT,
* adc_delay moves the ADC's sampling switch against VALID, and supply_start
* and tsupply ramp both supplies from that fraction of their level.
* CLK, ACT and the code pins swing to VDDD, the level of the logic that
* drives them. The ADC runs from VDDA.
* CLK has a 200 ps edge, as on an on-chip clock net, so that the gate-level
* sequencer switches inside short time steps (see below).

.param tclk         = {1/128k}
.param tedge        = 10n
.param tclk_edge    = 200p
.param rdrive       = 1k
.param tglitch      = 1
.param wglitch      = 2u
.param adc_delay    = 2n
.param supply_start = 1
.param tsupply      = 1n

* supplies and reference
Vdda   vdda 0 PWL(0 {supply_start*vdd} {tsupply} {vdd})
Vddd   vddd 0 PWL(0 {supply_start*vddd} {tsupply} {vddd})
Vssa   vssa 0 0
Vssd   vssd 0 0
Vref   vref_source 0 {vref}
Rref   vref_source vref 100
Cref   vref 0 100n

* clock, activity and codes through the source impedance
* CLK is a repeated PWL whose period starts in the middle of the low phase,
* with flat corners 0.3 ns, 1 ns and 3 ns after each edge. Every corner is a
* breakpoint, so the step restarts at a few picoseconds each time the
* gate-level sequencer switches. A PULSE source is avoided because rounding
* at the start of its period loses the breakpoint at the end of some rises.
Vclk   clk_source 0 PWL(0 0 {tclk/4} 0 {tclk/4+tclk_edge} {vddd}
+      {tclk/4+tclk_edge+0.3n} {vddd} {tclk/4+tclk_edge+1n} {vddd}
+      {tclk/4+tclk_edge+3n} {vddd} {3*tclk/4} {vddd} {3*tclk/4+tclk_edge} 0
+      {3*tclk/4+tclk_edge+0.3n} 0 {3*tclk/4+tclk_edge+1n} 0
+      {3*tclk/4+tclk_edge+3n} 0 {tclk} 0) r=0 td={tclk/4}
Rclk   clk_source clk {rdrive}
Vact   act_source 0 PWL(0 0 {tact} 0 {tact+tedge} {vddd} {tglitch} {vddd}
+      {tglitch+tedge} 0 {tglitch+wglitch} 0 {tglitch+wglitch+tedge} {vddd})
Ract   act_source act {rdrive}
Vcf1   cf1_source 0 {cf1*vddd}
Rcf1   cf1_source cf1 {rdrive}
Vcf0   cf0_source 0 {cf0*vddd}
Rcf0   cf0_source cf0 {rdrive}
Vc04   c04_source 0 {c04*vddd}
Rc04   c04_source c04 {rdrive}
Vc03   c03_source 0 {c03*vddd}
Rc03   c03_source c03 {rdrive}
Vc02   c02_source 0 {c02*vddd}
Rc02   c02_source c02 {rdrive}
Vc01   c01_source 0 {c01*vddd}
Rc01   c01_source c01 {rdrive}
Vc00   c00_source 0 {c00*vddd}
Rc00   c00_source c00 {rdrive}

* macro
Xdut   vdda vddd vssa vssd vref clk act cf1 cf0 c04 c03 c02 c01 c00
+      exc sns out valid ready chop ardcapreadout

* sensor: Cx between the electrodes, strays to ground, shunt leakage
Cx     exc sns {cx0}
Cp1    exc 0 {cp1}
Cp2    sns 0 {cp2}
Rgp    exc sns {1/max(gp, 1e-18)}

* ADC: 10 pF through 1 kohm while VALID, emptied once VALID is fully low.
* Its switch driver lags VALID by adc_delay, a digital delay in the bench.
Aadc_in    [valid]     [valid_d]   adc_in
Aadc_delay valid_d     valid_dd    adc_lag
Aadc_out   [valid_dd]  [valid_adc] adc_out
.model adc_in  adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
.model adc_lag d_buffer rise_delay={adc_delay} fall_delay={adc_delay}
.model adc_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
Bnvalid nvalid 0 V = {vdd} - v(valid_adc)
Sadc   out adc valid_adc 0 adc_switch
Sempty adc 0 nvalid 0 empty_switch
Cadc   adc 0 10p
.model adc_switch   sw vt={vdd/2} vh=0 ron=1k roff=1e12
.model empty_switch sw vt={0.9*vdd} vh=0 ron=100 roff=1e12
Cpin_valid valid 0 2p
Cpin_ready ready 0 2p
Cpin_chop  chop  0 2p
