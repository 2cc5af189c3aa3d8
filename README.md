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

The table below is the last one written from a whole run: `.ci/run` on a
clean clone of commit cdb396c (run "CI cdb396c"), whose `signoff run
signoff/readout.toml` ended in SIGNOFF OPEN, written by
`scripts/results_table.py` from that run's `spec/values.csv`. It predates
the design review's repairs (doc/design_review.rst, section 2), the drawn
converter core and the present auto-zero switch, so it does not describe
the present design: every figure in it is from the schematic with
estimated wire loads, active_current leaves out the sequencer, and
powerdown_current (3519 nA) is the failure that repair R1 removed. A whole
run of the present design had not finished when this table was last
written; its figures are not in this README. The records outside CI on
the present design are doc/crossings.md and doc/mismatch.md (partial).

| Figure | Value | Limit | Corner | View | Run |
|---|---|---|---|---|---|
| transfer_tt | -0.018974 % | >= -1, <= 1 | tt | schematic | CI cdb396c |
| transfer | -0.018974 % | >= -2, <= 2 | tt | schematic | CI cdb396c |
| transfer | -0.015563 % | >= -2, <= 2 | slow_cold | schematic | CI cdb396c |
| transfer | -0.0685163 % | >= -2, <= 2 | fast_hot | schematic | CI cdb396c |
| inl | 0.00826354 % FS | <= 0.1 | tt | schematic | CI cdb396c |
| inl | 0.00682682 % FS | <= 0.1 | slow_cold | schematic | CI cdb396c |
| inl | 0.0267384 % FS | <= 0.1 | fast_hot | schematic | CI cdb396c |
| stray_shift | 0.486591 fF | >= -15, <= 15 | tt | schematic | CI cdb396c |
| stray_shift | 0.35046 fF | >= -15, <= 15 | slow_cold | schematic | CI cdb396c |
| stray_shift | -1.71449 fF | >= -15, <= 15 | fast_hot | schematic | CI cdb396c |
| stray_shift_50p (stretch) | -0.0185766 fF | >= -15, <= 15 | tt | schematic | CI cdb396c |
| stray_shift_50p (stretch) | 4.68761 fF | >= -15, <= 15 | slow_cold | schematic | CI cdb396c |
| stray_shift_50p (stretch) | -1.14448 fF | >= -15, <= 15 | fast_hot | schematic | CI cdb396c |
| noise | 1.663 fF rms | <= 2 | tt | schematic | CI cdb396c |
| noise | 1.594 fF rms | <= 2 | slow_cold | schematic | CI cdb396c |
| noise | 1.816 fF rms | <= 2 | fast_hot | schematic | CI cdb396c |
| noise_1ff (stretch) | 1.663 fF rms | <= 1 | tt | schematic | CI cdb396c |
| noise_1ff (stretch) | 1.594 fF rms | <= 1 | slow_cold | schematic | CI cdb396c |
| noise_1ff (stretch) | 1.816 fF rms | <= 1 | fast_hot | schematic | CI cdb396c |
| residual | -3.726 to 0.8918 fF | >= -5, <= 5 | tt, 16 mismatch samples | schematic | CI cdb396c |
| wakeup | 1.33325e-07 % FS | <= 0.1 | tt | schematic | CI cdb396c |
| wakeup | 1.26752e-05 % FS | <= 0.1 | slow_cold | schematic | CI cdb396c |
| wakeup | 3.88838e-08 % FS | <= 0.1 | fast_hot | schematic | CI cdb396c |
| phase_margin | 93.87 deg | >= 55 | tt | schematic | CI cdb396c |
| phase_margin | 71.27 deg | >= 55 | slow_cold | schematic | CI cdb396c |
| phase_margin | 96.94 deg | >= 55 | fast_hot | schematic | CI cdb396c |
| bias_startup | 10.16415 us | <= 50 | tt | schematic | CI cdb396c |
| bias_startup | 10.61444 us | <= 50 | slow_cold | schematic | CI cdb396c |
| bias_startup | 10.09555 us | <= 50 | fast_hot | schematic | CI cdb396c |
| active_current | 59.70768684 uA | <= 70 | tt | schematic | CI cdb396c |
| powerdown_current | 3519.09 nA | <= 500 | fast_hot | schematic | CI cdb396c |
| logic_reset | 0.0 | <= 0 | tt | configured | CI cdb396c |
| dr1_gp_leakage | -0.417744 fF | >= -0.5, <= 0.5 | tt | schematic | CI cdb396c |
| dr2_hold_early | -1.33325e-07 % FS | >= -0.02, <= 0.02 | tt | schematic | CI cdb396c |
| dr2_hold_late | -2.22209e-07 % FS | >= -0.02, <= 0.02 | tt | schematic | CI cdb396c |
| dr4_switch_ron | 11.8276 kohm | <= 50 | slow_cold | schematic | CI cdb396c |
| dr4_summing_leak | -0.231535 pA | >= -10, <= 10 | fast_hot | schematic | CI cdb396c |
| dr6_act_glitch | 1.8 V | >= 1.4 | tt | schematic | CI cdb396c |
| dr6_act_glitch | 1.62 V | >= 1.4 | slow_cold | schematic | CI cdb396c |
| dr6_act_glitch | 1.98 V | >= 1.4 | fast_hot | schematic | CI cdb396c |
| dr6_powerup | 1.33325e-07 % FS | <= 0.1 | tt | schematic | CI cdb396c |
| dr6_powerup | 1.43635e-06 % FS | <= 0.1 | slow_cold | schematic | CI cdb396c |
| dr6_powerup | 3.88838e-08 % FS | <= 0.1 | fast_hot | schematic | CI cdb396c |
| dr7_clock_stopped | 3504.03 nA | <= 500 | fast_hot | schematic | CI cdb396c |
| r3_clock_stopped_after_act | 3504.16 nA | <= 500 | fast_hot | schematic | CI cdb396c |
| dr8_operating_point | 0.09003 mV | <= 10 | tt | schematic | CI cdb396c |
| dr8_operating_point | 0.9359 mV | <= 10 | slow_cold | schematic | CI cdb396c |
| dr8_operating_point | 2.813 mV | <= 10 | fast_hot | schematic | CI cdb396c |
| logic_phase | 0.0 | <= 0 | tt | configured | CI cdb396c |
| dr8_noise_operating_point | 0.09003 mV | <= 10 | tt | schematic | CI cdb396c |
| dr8_noise_operating_point | 0.9359 mV | <= 10 | slow_cold | schematic | CI cdb396c |
| dr8_noise_operating_point | 2.813 mV | <= 10 | fast_hot | schematic | CI cdb396c |

The transfer curve and the wake-up below are from the same run, at tt
(`scripts/plot_results.py`).

![Transfer at tt](doc/transfer_tt.png)

![Wake-up at tt](doc/wakeup_tt.png)

Rows that are not met, and parts not built yet, are listed in
`signoff/pending`, which CI prints.

## 3 Drawn converter core

One C-V converter core (its OTA, its Cf array and its RST T-switch) is drawn
by `layout/cv_core.tcl` with the kit's device generators. The OTA's input
pair is a common centroid with dummies, and the 64 Cf units form an 8 x 8
common centroid inside a ring of dummy units. The core measures 403.0 um by
299.7 um (120,795 um2, `signoff run signoff/core.toml`). Both converters of
every whole-circuit bench simulate its extracted netlist (capacitance only,
parallel fingers merged), and signoff/core.toml holds the core alone to its
DRC, LVS and step rows.

![Converter core layout](doc/cv_core_layout.png)

## 4 Pins

The macro has the following pins.

| Pin     | Direction | Function |
|---------|-----------|----------|
| VDDA    | supply    | analog supply, 1.62 V to 1.98 V |
| VDDD    | supply    | sequencer supply, same range, independent of VDDA |
| VSSA    | ground    | analog ground |
| VSSD    | ground    | digital ground |
| VREF    | input     | 0.9 V reference, virtual ground and excitation level, 100 nF at the pin |
| CLK     | input     | 128 kHz clock, 16 cycles per interface period |
| ACT     | input     | high for active mode, low for power-down |
| CF[1:0] | input     | feedback capacitor Cf = 4 pF * (code + 1) |
| C0[4:0] | input     | reference Cref = 0.25 pF * code |
| EXC     | output    | sensor drive electrode |
| SNS     | input     | sensor sense electrode |
| OUT     | output    | analog output into the ADC's 10 pF sampling capacitor |
| VALID   | output    | high while OUT holds a sample the ADC may take |
| READY   | output    | high from the first sample that meets the specification |
| CHOP    | output    | chop state of the current period |

The codes are registered at edge 1 of each period and take effect from that
period on. A usable CF must satisfy VREF*Cx/Cf <= 0.55 V and
VREF*Cref/Cf <= 0.44 V with nominal MIM values, and OUT from the equation
above must stay within 0.25 V to 1.37 V at every MIM corner. After ACT falls,
CLK must run for 4 more rising edges, on the 4th of which the bias, the OTAs
and READY turn off. A glitch on ACT that only one CLK edge samples is
ignored.

VDDA and VDDD may each lie anywhere from 1.62 V to 1.98 V. Every signal from
the sequencer is level-shifted into VDDA, and every switch drive is made on
VDDA. VDDD must be present whenever VDDA is, because the level shifters'
latches have no defined state while VDDA is up without VDDD.

## 5 Use

The project needs these tools on the PATH: `signoff`, ngspice 45 with
d_cosim, xschem, Verilator, Icarus Verilog, Yosys, Magic and the SKY130 kit
under `$PDK_ROOT`. `signoff` is the project's sign-off command; only a last line of
`SIGNOFF PASS` is signed off.

Two commands do all set-up and run the main job and the tests:

    make transfer     # builds netlists, the co-simulation library and the gate netlist, runs the transfer bench at tt
    make test         # tests of the measurement scripts

`make bench BENCH=name CORNER=slow_cold` runs any other bench at one corner.
`make layout` draws the converter core, and `make extracted` extracts it.
Two records run outside CI: `make crossings` runs each block's shortest bench
at the crossings of the supply, temperature and passive ranges
(`signoff/crossings/crossings.toml`), and `make mismatch` runs the residual
over 100 fixed-seed mismatch samples at tt.
`bash .ci/run` installs the Python packages it needs, builds everything,
runs the tests and runs `signoff run` on each configuration in `signoff/`.

## 6 Source tree

The tree follows the flow from schematic to sign-off.

| Folder    | Content |
|-----------|---------|
| xschem/   | leaf schematics, xschemrc |
| spice/    | hand-written subcircuits above the leaves, the sequencer's d_cosim wrapper |
| layout/   | Magic Tcl script of the converter core |
| rtl/      | sequencer, its Verilator wrapper, synthesis script |
| bench/    | ngspice decks, one bench a file; bench/logic/ holds the Icarus reset test |
| scripts/  | Python measurement code and generators |
| signoff/  | readout.toml, the locked limits, core.toml of the drawn core, the crossing corners, pending |
| tests/    | tests of the measurement code; cases/, fixtures/, faults/ |
| doc/      | design review, design notes, the crossing and mismatch records |
