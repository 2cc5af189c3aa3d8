# ardcapreadout

ardcapreadout is a capacitive-sensor readout hard macro for a low-power
microcontroller on SKY130. It converts the capacitance of a pressure or
humidity sensor into a voltage that the microcontroller's ADC samples, with
up to 20 pF of stray capacitance on each sensor node. It runs from 1.62 V to
1.98 V on 1.8 V devices between -40 C and 85 C.

Two switched-capacitor charge amplifiers with correlated double sampling act
as C-V converters. An offset-compensated SC difference amplifier adds their
steps. The sensor and the on-chip reference array swap converters on
alternate 8 kHz interface periods (pseudo-differential chopping), so
converter mismatch alternates in sign and the average of each pair of
samples cancels it. All three amplifiers use one folded-cascode OTA with a
Monticelli class-AB output. A beta-multiplier biases them, and a
SystemVerilog sequencer runs power-down, wake-up and the phases.

## 1 Block diagram

The blocks and their signals are shown below.

```
  EXC ---+ Cx (sensor) +--- SNS              REXC ---+ Cref (5 bit) +--- RSNS
                              |                                         |
                       +------+------------ crossbar (CHOP) ------------+
                       |                                  |
               C-V converter A                    C-V converter B
               OTA, Cf[1:0], RST                  OTA, Cf[1:0], RST
                       |  Cs                              |  Cs
                       +---- difference amplifier (OTA, Cfb, Coff, AZ) ---- OUT
  bias (beta multiplier) -> IBIAS of the three OTAs
  por -> sequencer (CLK, ACT, CF, C0) -> phase_driver -> every switch, VALID, READY, CHOP
```

The output follows

    OUT = VREF * (1 - Coff/Cfb) + (Cs/Cfb) * (VREF/Cf) * (Cx - Cref)

with Cs = 6 pF, Cfb = 3 pF, Coff = 0.75 pF, Cf = 4 pF * (CF + 1) and
Cref = 0.25 pF * C0. At CF = 3 and C0 = 20, OUT moves from 0.675 V to 1.125 V
for Cx from 5 pF to 9 pF.

## 2 Results

The table below comes from one whole run of `.ci/run` on a clean clone of
commit 04ada3f with an empty HOME (run "CI 04ada3f", 116 min on 8 cores,
with `make crossings` running beside it for its last 25 minutes), whose
`signoff run` ended in SIGNOFF PASS for both
signoff/readout.toml and signoff/core.toml. It was written by
`scripts/results_table.py` from that run's `spec/values.csv`. The View
column says "cv_core extracted" where both converters are the drawn core's
extracted netlist (capacitance only), and "model against" where the
real-number model is compared with that view; every other cell is its
schematic, and "configured" marks the logic and flow rows, which simulate
no transistor. In transfer, stray and residual the sequencer runs as RTL in
d_cosim. In wakeup (and so active_current) and powerup it is the Yosys
gate netlist of kit cells, so the active current includes the sequencer's
own, and in powerdown it is the routed gate netlist of the stock flow with
its clock tree and buffers (doc/notes/flow-gate-netlist.md). Noise is an
estimate from .noise per phase, not a transient noise simulation. Rows
named dr, r2 to r8 and s3 are the project's own tests of the design
review's cases (doc/design_review.rst), and model_ota_gain holds the OTA
gain that the model and the stray budget take. The stretch row noise_1ff
is missed (1.326 fF to 1.701 fF against 1 fF) and gates nothing. Records
run outside CI are listed in section 6 and summed up in the datasheet
(doc/datasheet.md), among them the residual over 100 mismatch samples
(doc/mismatch.md: at tt on 04ada3f, -0.24 fF to +3.09 fF, sigma 0.71 fF,
none outside 5 fF) and the range crossings (doc/crossings.md).

| Figure | Value | Limit | Corner | View | Run |
|---|---|---|---|---|---|
| transfer_tt | -0.136566 % | >= -1, <= 1 | tt | schematic, cv_core extracted | CI 04ada3f |
| transfer | -0.136566 % | >= -2, <= 2 | tt | schematic, cv_core extracted | CI 04ada3f |
| transfer | -0.119311 % | >= -2, <= 2 | slow_cold | schematic, cv_core extracted | CI 04ada3f |
| transfer | -0.167928 % | >= -2, <= 2 | fast_hot | schematic, cv_core extracted | CI 04ada3f |
| inl | 0.00283323 % FS | <= 0.1 | tt | schematic, cv_core extracted | CI 04ada3f |
| inl | 0.00389642 % FS | <= 0.1 | slow_cold | schematic, cv_core extracted | CI 04ada3f |
| inl | 0.00245272 % FS | <= 0.1 | fast_hot | schematic, cv_core extracted | CI 04ada3f |
| stray_shift | 0.739771 fF | >= -15, <= 15 | tt | schematic, cv_core extracted | CI 04ada3f |
| stray_shift | 1.27195 fF | >= -15, <= 15 | slow_cold | schematic, cv_core extracted | CI 04ada3f |
| stray_shift | 0.214791 fF | >= -15, <= 15 | fast_hot | schematic, cv_core extracted | CI 04ada3f |
| stray_shift_50p (stretch) | 1.18529 fF | >= -15, <= 15 | tt | schematic, cv_core extracted | CI 04ada3f |
| stray_shift_50p (stretch) | 2.5622 fF | >= -15, <= 15 | slow_cold | schematic, cv_core extracted | CI 04ada3f |
| stray_shift_50p (stretch) | -0.0551442 fF | >= -15, <= 15 | fast_hot | schematic, cv_core extracted | CI 04ada3f |
| noise | 1.524 fF rms | <= 2 | tt | schematic | CI 04ada3f |
| noise | 1.326 fF rms | <= 2 | slow_cold | schematic | CI 04ada3f |
| noise | 1.701 fF rms | <= 2 | fast_hot | schematic | CI 04ada3f |
| noise_1ff (stretch) | 1.524 fF rms | <= 1 | tt | schematic | CI 04ada3f |
| noise_1ff (stretch) | 1.326 fF rms | <= 1 | slow_cold | schematic | CI 04ada3f |
| noise_1ff (stretch) | 1.701 fF rms | <= 1 | fast_hot | schematic | CI 04ada3f |
| residual | 0.1207 to 1.599 fF | >= -5, <= 5 | tt, 16 mismatch samples | schematic, cv_core extracted | CI 04ada3f |
| wakeup | 0.00208074 % FS | <= 0.1 | tt | schematic, cv_core extracted | CI 04ada3f |
| wakeup | 4.56104e-05 % FS | <= 0.1 | slow_cold | schematic, cv_core extracted | CI 04ada3f |
| wakeup | 0.0003414 % FS | <= 0.1 | fast_hot | schematic, cv_core extracted | CI 04ada3f |
| phase_margin | 75.54 deg | >= 55 | tt | schematic | CI 04ada3f |
| phase_margin | 66.58 deg | >= 55 | slow_cold | schematic | CI 04ada3f |
| phase_margin | 80.23 deg | >= 55 | fast_hot | schematic | CI 04ada3f |
| bias_startup | 1.09186 us | <= 50 | tt | schematic | CI 04ada3f |
| bias_startup | 1.71874 us | <= 50 | slow_cold | schematic | CI 04ada3f |
| bias_startup | 0.916398 us | <= 50 | fast_hot | schematic | CI 04ada3f |
| active_current | 63.2233 uA | <= 70 | tt | schematic, cv_core extracted | CI 04ada3f |
| powerdown_current | 119.253 nA | <= 500 | fast_hot | schematic, cv_core extracted; sequencer kit cells without junction areas or wiring capacitance, so the figure reads low | CI 04ada3f |
| model_agreement | 0.0379988 % FS | <= 0.5 | tt | model against schematic, cv_core extracted | CI 04ada3f |
| model_agreement | 0.0426969 % FS | <= 0.5 | slow_cold | model against schematic, cv_core extracted | CI 04ada3f |
| model_agreement | 0.0256276 % FS | <= 0.5 | fast_hot | model against schematic, cv_core extracted | CI 04ada3f |
| logic_bench | 0.0 | <= 0 | tt | configured | CI 04ada3f |
| logic_checks | 10595.0 | >= 100 | tt | configured | CI 04ada3f |
| logic_reset | 0.0 | <= 0 | tt | configured | CI 04ada3f |
| flow_violations | 0.0 | <= 0 | tt | configured | CI 04ada3f |
| flow_setup | 18.2609 ns | >= 0 | tt | configured | CI 04ada3f |
| flow_hold | 0.1536 ns | >= 0 | tt | configured | CI 04ada3f |
| dr1_gp_leakage | -0.490696 fF | >= -0.5, <= 0.5 | tt npairs=2 | schematic, cv_core extracted | CI 04ada3f |
| residual_slow_cold | -2.264 to -0.04747 fF | >= -5, <= 5 | slow_cold, 16 mismatch samples | schematic, cv_core extracted | CI 04ada3f |
| residual_fast_hot | 1.766 to 3.468 fF | >= -5, <= 5 | fast_hot, 16 mismatch samples | schematic, cv_core extracted | CI 04ada3f |
| dr2_hold_early | -1.17771e-07 % FS | >= -0.02, <= 0.02 | tt | schematic, cv_core extracted | CI 04ada3f |
| dr2_hold_late | -1.86655e-07 % FS | >= -0.02, <= 0.02 | tt | schematic, cv_core extracted | CI 04ada3f |
| dr4_switch_ron | 11.8276 kohm | <= 50 | slow_cold | schematic | CI 04ada3f |
| dr4_summing_leak | -0.566918 pA | >= -10, <= 10 | fast_hot | schematic | CI 04ada3f |
| dr6_act_glitch | 1.798238 V | >= 1.4 | tt | schematic, cv_core extracted | CI 04ada3f |
| dr6_act_glitch | 1.618688 V | >= 1.4 | slow_cold | schematic, cv_core extracted | CI 04ada3f |
| dr6_act_glitch | 1.978362 V | >= 1.4 | fast_hot | schematic, cv_core extracted | CI 04ada3f |
| dr6_powerup | 0.0020919 % FS | <= 0.1 | tt | schematic, cv_core extracted | CI 04ada3f |
| dr6_powerup | 4.5686e-05 % FS | <= 0.1 | slow_cold | schematic, cv_core extracted | CI 04ada3f |
| dr6_powerup | 3.9642e-05 % FS | <= 0.1 | fast_hot | schematic, cv_core extracted | CI 04ada3f |
| dr7_clock_stopped | 49.9984 nA | <= 500 | fast_hot | schematic, cv_core extracted | CI 04ada3f |
| s3_clock_stopped_after_act | 49.7029 nA | <= 500 | fast_hot | schematic, cv_core extracted; sequencer kit cells without junction areas or wiring capacitance, so the figure reads low | CI 04ada3f |
| r2_gate_sequencer_rtl | 0.0 | <= 0 | fast_hot | schematic, cv_core extracted | CI 04ada3f |
| r2_ready_before_act_fall | 1.0 | >= 0.9 | fast_hot | schematic, cv_core extracted | CI 04ada3f |
| r2_gate_sequencer_rtl_wakeup | 0.0 | <= 0 | tt | schematic, cv_core extracted | CI 04ada3f |
| r2_gate_sequencer_rtl_wakeup | 0.0 | <= 0 | slow_cold | schematic, cv_core extracted | CI 04ada3f |
| r2_gate_sequencer_rtl_wakeup | 0.0 | <= 0 | fast_hot | schematic, cv_core extracted | CI 04ada3f |
| r2_gate_sequencer_rtl_powerup | 0.0 | <= 0 | tt | schematic, cv_core extracted | CI 04ada3f |
| r2_gate_sequencer_rtl_powerup | 0.0 | <= 0 | slow_cold | schematic, cv_core extracted | CI 04ada3f |
| r2_gate_sequencer_rtl_powerup | 0.0 | <= 0 | fast_hot | schematic, cv_core extracted | CI 04ada3f |
| r3_transfer_vddd_low | -0.168041 % | >= -2, <= 2 | fast_hot vddd=1.62 | schematic, cv_core extracted | CI 04ada3f |
| r3_transfer_vddd_high | -0.119795 % | >= -2, <= 2 | slow_cold vddd=1.98 | schematic, cv_core extracted | CI 04ada3f |
| r3_inl_vddd_low | 0.00281985 % FS | <= 0.1 | fast_hot vddd=1.62 | schematic, cv_core extracted | CI 04ada3f |
| r3_inl_vddd_high | 0.00465091 % FS | <= 0.1 | slow_cold vddd=1.98 | schematic, cv_core extracted | CI 04ada3f |
| r3_wakeup_vddd_low | 2.44968e-05 % FS | <= 0.1 | fast_hot vddd=1.62 | schematic, cv_core extracted | CI 04ada3f |
| r3_wakeup_vddd_high | 0.000179796 % FS | <= 0.1 | slow_cold vddd=1.98 | schematic, cv_core extracted | CI 04ada3f |
| r8_ready_period | 3.0 | >= 3, <= 3 | tt | schematic, cv_core extracted | CI 04ada3f |
| r8_ready_period | 3.0 | >= 3, <= 3 | slow_cold | schematic, cv_core extracted | CI 04ada3f |
| r8_ready_period | 3.0 | >= 3, <= 3 | fast_hot | schematic, cv_core extracted | CI 04ada3f |
| r8_ready_period_powerup | 3.0 | >= 3, <= 3 | tt | schematic, cv_core extracted | CI 04ada3f |
| r8_ready_period_powerup | 3.0 | >= 3, <= 3 | slow_cold | schematic, cv_core extracted | CI 04ada3f |
| r8_ready_period_powerup | 3.0 | >= 3, <= 3 | fast_hot | schematic, cv_core extracted | CI 04ada3f |
| dr8_operating_point | 0.04537 mV | <= 10 | tt | schematic | CI 04ada3f |
| dr8_operating_point | 0.914 mV | <= 10 | slow_cold | schematic | CI 04ada3f |
| dr8_operating_point | 2.94 mV | <= 10 | fast_hot | schematic | CI 04ada3f |
| logic_phase | 0.0 | <= 0 | tt | configured | CI 04ada3f |
| logic_code_pairs | 0.0 | <= 0 | tt | configured | CI 04ada3f |
| logic_code_changes | 128.0 | >= 128 | tt | configured | CI 04ada3f |
| r5_break_before_make | 1.87 ns | >= 0.5 | tt | schematic | CI 04ada3f |
| r5_break_before_make | 2.956 ns | >= 0.5 | slow_cold | schematic | CI 04ada3f |
| r5_break_before_make | 1.436 ns | >= 0.5 | fast_hot | schematic | CI 04ada3f |
| r4_frozen_noise | 0.81 fF rms | <= 1 | tt | schematic | CI 04ada3f |
| r4_frozen_noise | 0.6578 fF rms | <= 1 | slow_cold | schematic | CI 04ada3f |
| r4_frozen_noise | 0.9614 fF rms | <= 1 | fast_hot | schematic | CI 04ada3f |
| dr8_noise_operating_point | 0.04537 mV | <= 10 | tt | schematic | CI 04ada3f |
| dr8_noise_operating_point | 0.914 mV | <= 10 | slow_cold | schematic | CI 04ada3f |
| dr8_noise_operating_point | 2.94 mV | <= 10 | fast_hot | schematic | CI 04ada3f |
| model_gain | -0.0133563 % | >= -0.05, <= 0.05 | tt | model against schematic, cv_core extracted | CI 04ada3f |
| model_gain | -0.0393239 % | >= -0.05, <= 0.05 | slow_cold | model against schematic, cv_core extracted | CI 04ada3f |
| model_gain | -0.00050841 % | >= -0.05, <= 0.05 | fast_hot | model against schematic, cv_core extracted | CI 04ada3f |
| model_split | 0.000314445 % FS | <= 0.02 | tt | model against schematic, cv_core extracted | CI 04ada3f |
| model_split | 0.00449522 % FS | <= 0.02 | slow_cold | model against schematic, cv_core extracted | CI 04ada3f |
| model_split | 0.00135593 % FS | <= 0.02 | fast_hot | model against schematic, cv_core extracted | CI 04ada3f |
| model_ota_gain | 104.464 dB | >= 80 | tt | schematic | CI 04ada3f |
| model_ota_gain | 104.021 dB | >= 80 | slow_cold | schematic | CI 04ada3f |
| model_ota_gain | 89.3718 dB | >= 80 | fast_hot | schematic | CI 04ada3f |

The transfer curve and the wake-up below are drawn by
`scripts/plot_results.py` from the tt runs of CI 04ada3f (both converters
as the extracted core; the sequencer as RTL in the transfer and as the gate
netlist in the wake-up).

![Transfer at tt](doc/transfer_tt.png)

![Wake-up at tt](doc/wakeup_tt.png)

Rows that are not met, and parts not built yet, are listed in
`signoff/pending`, which CI prints.

## 3 Drawn converter core

One C-V converter core (its OTA, its Cf array and its RST T-switch) is drawn
by `layout/cv_core.tcl` with the kit's device generators. The OTA's input
pair is a common centroid with dummies, and the 64 Cf units form an 8 x 8
common centroid inside a ring of dummy units. The core measures 485.6 um by
299.7 um (145,552 um2, `signoff run signoff/core.toml`). Both converters of
every whole-circuit bench simulate its extracted netlist (capacitance only,
parallel fingers merged), and signoff/core.toml holds the core alone to its
DRC, LVS and step rows.

![Converter core layout](doc/cv_core_layout.png)

## 4 Model, sequencer logic and flow

The real-number model (model/, Icarus Verilog) follows the charge on each
converter's summing node in each phase, with the OTA's finite gain,
settling at the loop's own feedback factor, slew and swing, the difference
amplifier's auto-zero and gain, the chopping, and a seeded Gaussian noise
per reading whose size is the .noise estimate. The sequencer RTL drives
it. Every parameter comes from block decks that bench model runs at its
corner: the OTA's lowest gain over its swing, its unity-gain frequency,
offset, slew and swing (ota_ac, ota_swing and a slew deck), each
converter's step and RST charge with the sensor's and with the
reference's load (cv_step), taken as an effective Cf and an island charge,
the difference amplifier's gain and offset (diffamp_step), taken as an
effective Cs and an output offset, the island strays and the noise
(noise.py). The capacitors' kit values at the corner come from the
netlists. The bench then runs the model and the transistors' transfer deck
on the same stimulus, with 16 fF across converter A's Cf in both so that
the pairs split (doc/notes/model-chop-split.md), and prints the largest
difference of the pair-averaged outputs (row model_agreement), the
model's gain error less the transistors' (row model_gain) and the largest
difference of the pairs' splits (row model_split). Bench model_blocks runs
the same block decks alone, and the records outside CI (the swing sweep,
the fine transfer and the noise record) take each corner's parameters
from it.

The self-checking testbench bench/logic/readout_tb.sv wraps the model and
the sequencer and checks the wake-up, the phase order of every switch line,
the chopping, the code registers, the power-down rule, ACT glitches,
illegal states and OUT against the transfer equation while VALID is high
(rows logic_bench and logic_checks). The sequencer goes through the stock
OpenROAD flow for sky130hd (flow/) to a routed block, and bench flow times
it alone at the slow and the fast Liberty corner with a 5 % derate (rows
flow_violations, flow_setup and flow_hold).

Five planted faults in tests/faults/ are caught by sign-off: the
T-switch's clamp gates swapped (row dr4_summing_leak), the OTA's PMOS
cascodes at minimum length (row model_ota_gain, the lowest gain over the
swing, which the model takes as its OTA's gain), the model's Cfb 0.4 %
high (row model_gain), the last source or drain strip of every device in
the core's layout left unwired (signoff/core.toml) and VALID falling with
AZ in the RTL (row logic_phase).

## 5 Pins

The macro has the following pins.

| Pin     | Direction | Supply | Function |
|---------|-----------|--------|----------|
| VDDA    | supply    |        | analog supply, 1.62 V to 1.98 V |
| VDDD    | supply    |        | sequencer supply, same range, independent of VDDA |
| VSSA    | ground    |        | analog ground |
| VSSD    | ground    |        | digital ground |
| VREF    | input     |        | 0.9 V reference, virtual ground and excitation level, 100 nF at the pin |
| CLK     | input     | VDDD   | 128 kHz clock, 16 cycles per interface period |
| ACT     | input     | VDDD   | high for active mode, low for power-down |
| CF[1:0] | input     | VDDD   | feedback capacitor Cf = 4 pF * (code + 1) |
| C0[4:0] | input     | VDDD   | reference Cref = 0.25 pF * code |
| EXC     | output    | VDDA   | sensor drive electrode |
| SNS     | input     | VDDA   | sensor sense electrode |
| OUT     | output    | VDDA   | analog output into the ADC's 10 pF sampling capacitor |
| VALID   | output    | VDDD   | high while OUT holds a sample the ADC may take |
| READY   | output    | VDDD   | high from the first sample that meets the specification |
| CHOP    | output    | VDDD   | chop state of the current period |

The digital inputs read low at or below 0.3 VDDD and high at or above
0.7 VDDD, and VALID, READY and CHOP swing from VSSD to VDDD. Section 3 of
the datasheet gives their input cells, thresholds and capacitance.

A chop pair is the CHOP = 1 sample followed by the CHOP = 0 sample, the
first pair starting at READY in period 3. CF and C0 come from the
microcontroller's clock domain. The sequencer samples them at edge 0 of
every period, compares the pins with that sample at edge 1, and in a period
that opens a pair loads the sample at edge 2 if the two agreed. A code
therefore holds for a whole pair and is never a mix of two codes. A change
is loaded 2 to 34 CLK cycles after it settles, and it must settle on all
seven pins within 6 us and come at least two CLK cycles after the previous
one. A change made while CHOP is high is used from the next pair on
(datasheet, section 3.2). Period 1 loads the codes in the same way, and
they read 0 until then, so CF and C0 must be set before ACT rises and held
until READY rises. A code
pair is usable when both converters hold their elements within the OTA's
range and OUT from the equation above stays within 0.25 V to 1.37 V at
every MIM corner. The swing sweep over every pair (`make swing`,
doc/swing.md) gives the usable CF for each range of C0 in section 6 of the
datasheet (doc/datasheet.md).

After ACT falls, CLK must run for 4 more rising edges, on the 4th of which
the bias, the OTAs and READY turn off. A level on ACT that only one CLK
edge samples is ignored, and one that two or more edges sample acts in full
(datasheet, section 4.4).

VDDA and VDDD may each lie anywhere from 1.62 V to 1.98 V. Every signal from
the sequencer but VALID, READY and CHOP is level-shifted into VDDA, and
every switch drive is made on VDDA. VDDD must be present whenever VDDA is,
because the level shifters' latches have no defined state while VDDA is up
without VDDD.

## 6 Use

The project needs these tools on the PATH: `signoff`, ngspice 45 with
d_cosim, xschem, Verilator, Icarus Verilog, Yosys, Magic, OpenROAD and
KLayout, with OpenROAD-flow-scripts under `$FLOW_HOME` (default
/opt/orfs/flow) and the SKY130 kit under `$PDK_ROOT`. `signoff` is the project's sign-off command; only a last line of
`SIGNOFF PASS` is signed off.

Two commands do all set-up and run the main job and the tests:

    make transfer     # builds netlists, the co-simulation library, the routed sequencer and its gate netlists, runs the transfer bench at tt
    make test         # tests of the measurement scripts

`make bench BENCH=name CORNER=slow_cold` runs any other bench at one corner.
`make layout` draws the converter core, and `make extracted` extracts it.
`make flow` takes the sequencer through the stock OpenROAD flow
(`flow/run.sh`, sky130hd, slow and fast corners) to a routed block, and is
part of the build. `make model` runs the real-number model on the transfer
stimulus in Icarus, and `make logic` runs the reset test and the
self-checking bench around the model.
Records run outside CI: `make crossings` runs each block's shortest bench
at the crossings of the supply, temperature and passive ranges
(`signoff/crossings/crossings.toml`), `make mismatch` runs the residual
over 100 fixed-seed mismatch samples at tt, and `make swing`,
`make transfer-fine` and `make noise-record` run the model over every code
pair, over every usable code in 0.1 pF steps, and over 2000 pairs with
noise (doc/swing.md, doc/transfer_fine.md, doc/noise_record.md).
`bash .ci/run` installs the Python packages it needs, builds everything,
runs the tests and runs `signoff run` on each configuration in `signoff/`.

## 7 Source tree

The tree follows the flow from schematic to sign-off.

| Folder    | Content |
|-----------|---------|
| xschem/   | leaf schematics, xschemrc |
| spice/    | hand-written subcircuits above the leaves, the sequencer's d_cosim wrapper |
| layout/   | Magic Tcl script of the converter core |
| rtl/      | sequencer, its Verilator wrapper, synthesis script |
| model/    | real-number SystemVerilog model of the macro |
| flow/     | stock-flow configuration, constraints and script of the sequencer |
| bench/    | ngspice decks, one bench a file; bench/logic/ holds the Icarus testbenches |
| scripts/  | Python measurement code and generators |
| signoff/  | readout.toml, the locked limits, core.toml of the drawn core, the crossing corners, pending |
| tests/    | tests of the measurement code; cases/, fixtures/, faults/ |
| doc/      | datasheet, design review, design notes, records, plots |
