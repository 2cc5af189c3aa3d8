# ardcapreadout Datasheet

ardcapreadout is a capacitive-sensor readout hard macro on SKY130 for a
low-power microcontroller. It converts the capacitance of a pressure or
humidity sensor into a voltage on OUT that the microcontroller's ADC
samples once per 8 kHz interface period. Two switched-capacitor C-V
converters with correlated double sampling hold the sensor and an on-chip
reference array, and an offset-compensated SC difference amplifier adds
their steps. The sensor and the reference swap converters on alternate
periods (pseudo-differential chopping), so the mismatch of the converters
alternates in sign and the average of each pair of samples cancels it.

## 1 Features

Each figure below names its source. "CI 04ada3f" is the whole sign-off run
of section 5, and "extracted core" means that both converters are the drawn core's extracted
netlist with every other block as its schematic.

- Sensor range set by two code inputs: feedback capacitor Cf = 4 pF to
  16 pF (CF[1:0]) and reference Cref = 0 to 7.75 pF in 0.25 pF steps
  (C0[4:0]). A 4 pF range above Cref fits at every MIM corner for Cref up
  to 6 pF (swing sweep on the model, make swing on fe9101f).
- Up to 20 pF of stray capacitance on each sensor electrode, with a shift
  of at most 1.27 fF from 0 to 20 pF on SNS (row stray_shift, CI 04ada3f,
  extracted core).
- Pair-averaged input-referred noise of 1.33 fF to 1.70 fF rms (row noise,
  estimate from .noise on the schematic, CI 04ada3f).
- Nonlinearity of at most 0.0039 % of full scale over a 4 pF span (row inl,
  CI 04ada3f, extracted core).
- OUT drives the 10 pF sampling capacitor of an ADC directly, with a VALID
  window of four CLK cycles (31 us) per period.
- 63.2 uA active current at 1.8 V and 27 C (row active_current, CI 04ada3f,
  extracted core, sequencer as kit cells), 119 nA in power-down at 85 C and
  the fast corner and 50 nA with CLK stopped (rows powerdown_current and
  s3_clock_stopped_after_act, CI 04ada3f, extracted core, routed sequencer
  with 32 flip-flops as kit cells without junction areas or wiring
  capacitance, so both figures read low).
- Supplies from 1.62 V to 1.98 V, VDDA and VDDD independent, -40 C to
  85 C, 1.8 V devices only.
- One folded-cascode OTA with a Monticelli class-AB output in all three
  amplifiers, biased by a beta multiplier with start-up.

## 2 Block diagram

The macro contains the blocks below. The sensor (Cx, with its strays Cp1
and Cp2 and its leakage Gp) lies outside, between EXC and SNS.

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
  por -> sequencer (CLK, ACT, CF, C0) -> level shift, phase_driver -> every switch, VALID, READY, CHOP
```

## 3 Pins

The macro has the following pins.

| Pin     | Direction | Supply | Function                                                        |
|---------|-----------|--------|-----------------------------------------------------------------|
| VDDA    | supply    |        | analog supply, 1.62 V to 1.98 V                                 |
| VDDD    | supply    |        | sequencer supply, same range, independent of VDDA               |
| VSSA    | ground    |        | analog ground                                                   |
| VSSD    | ground    |        | digital ground                                                  |
| VREF    | input     |        | 0.9 V reference, virtual ground and excitation level            |
| CLK     | input     | VDDD   | 128 kHz clock, 16 cycles per interface period                   |
| ACT     | input     | VDDD   | high for active mode, low for power-down                        |
| CF[1:0] | input     | VDDD   | feedback capacitor Cf = 4 pF * (code + 1)                       |
| C0[4:0] | input     | VDDD   | reference Cref = 0.25 pF * code                                 |
| EXC     | output    | VDDA   | sensor drive electrode, steps from VSSA to VREF once per period |
| SNS     | input     | VDDA   | sensor sense electrode, held at VREF                            |
| OUT     | output    | VDDA   | analog output into the ADC's 10 pF sampling capacitor           |
| VALID   | output    | VDDD   | high while OUT holds a sample the ADC may take                  |
| READY   | output    | VDDD   | high from the first sample that meets this datasheet            |
| CHOP    | output    | VDDD   | chop state of the current period, 1 in the first period of a pair |

VDDA and VDDD may each lie anywhere from 1.62 V to 1.98 V. Every sequencer
output is level-shifted into VDDA and every switch drive is made on VDDA.
VALID, READY and CHOP are not shifted. They swing from VSSD to VDDD,
driven by an inverter in phase_driver (nfet 4 um, hvt pfet 8 um, both
L = 0.15 um). VDDD must be present whenever VDDA is, because the level
shifters' latches have no defined state while VDDA is up without VDDD.

### 3.1 Digital inputs

CLK, ACT, CF and C0 are CMOS inputs on VDDD without pull resistors or
hysteresis. Each enters the routed sequencer through one kit cell, and
the table gives that cell and the pin's capacitance. A digital input must
be at or below 0.3 VDDD for a low and at or above 0.7 VDDD for a high.

| Pin     | Input cell of the routed sequencer | Capacitance (fF) |
|---------|------------------------------------|------------------|
| CLK     | two clkbuf_8                       | 14.6             |
| ACT     | clkdlybuf4s15_1                    | 4.9              |
| CF[1:0] | clkdlybuf4s15_1 each               | 3.6 to 4.1       |
| C0[4:0] | clkdlybuf4s15_1 each               | 3.0 to 4.5       |

The input cells switch at 0.71 V (0.44 VDDD, slow_cold) to 0.93 V
(0.47 VDDD, fast_hot), and less than 25 mV of input takes their output from
10 % to 90 % of VDDD. These are the figures of bench pin_threshold, a DC
sweep of both cells from the kit's cell netlists at each corner with VDDD
at the corner's supply (signoff sim at tt, slow_cold and fast_hot on
commit 4186f7e, schematic). The 0.3 and 0.7 VDDD levels keep at least
0.14 VDDD from that band.

The capacitance is the routed netlist's (build/flow/results of make flow,
6_final.odb with 6_final.spef, on commit 4186f7e). flow/pin_caps.tcl reads
it in OpenSTA and adds the cells' pin capacitance from the kit's Liberty
files to the extracted wire capacitance of each port's net. It was run as
`FLOW_LIBERTY=LIB openroad -no_init -exit flow/pin_caps.tcl` once for each
Liberty file. The table gives
the largest of the tt, ss and ff Liberty corners, which differ by at most
0.1 fF. The macro's own wiring from its pins to the sequencer is not drawn
yet and is not included.

### 3.2 Code inputs

CF and C0 come from the microcontroller's clock domain and need no timing
relation to CLK. A chop pair is the CHOP = 1 sample followed by the
CHOP = 0 sample, and the first pair starts at READY, so every odd period
opens a pair. The sequencer samples the seven code pins at edge 0 of every
period and compares the pins with that sample at edge 1. At edge 2 of a
period that opens a pair it loads the edge-0 sample into the code registers,
but only if the comparison found them equal. A code therefore holds for a
whole pair, and no pair averages two codes. The load comes one edge after
the comparison, so that all seven code bits follow one registered decision
and a change near either sampling edge can never give a mix of old and new
bits.

| Parameter                                        | Value                                 |
|--------------------------------------------------|---------------------------------------|
| Load                                             | edge 2 of periods 1, 3, 5 and so on   |
| Samples compared                                 | edges 0 and 1 of the same period      |
| Settling of one change on all seven pins         | 6 us at most from the first pin       |
| Time from one change to the next                 | 2 CLK cycles (15.6 us) at least       |
| Latency from a settled change to the load        | 2 to 34 CLK cycles (15.6 us to 265.6 us) |
| End of the first whole pair with the new code    | 31 to 63 CLK cycles (242 us to 492 us) after the change |
| Same, for a change made while CHOP is high       | 43 to 59 CLK cycles (336 us to 461 us) after the change |

A change that settles just before edge 0 of a pair's first period is
loaded at edge 2 of the same period and used from its VALID window on. One
that settles between edges 0 and 1 fails the comparison and is loaded at
the next pair start, 32 cycles later, which gives the longest latency. The
two samples are 7.8 us apart, so a change whose pins all settle within 6 us
can never show the same mix of old and new bits at both edges, and changes
at least 15.6 us apart can never place one mix on each edge.

The pins do not show which pair first uses a new code, because CHOP toggles
at edge 4 whether a load took place or not. A microcontroller that must
know it changes the codes only while CHOP is high. Such a change settles at
least 12 cycles before the next pair start, so the pair that opens at the
next rising edge of CHOP uses the new code, and its readings may be
credited to it.

All seven pins should change in one port write. Where CF and C0 are written
apart, each intermediate code is a code that stood on the pins and may be
used for a whole pair. CF is then raised before C0 is changed and lowered
after it, so that the intermediate code has the larger Cf and stays within
the swing whenever both end codes do.

Period 1 opens the wake-up pair, with the wake edge as its edge 0, and
loads the codes at its edge 2 by the same rule. The codes read 0 in OFF and
until that load, and CF = 0 (Cf = 4 pF) leaves the converters out of their
swing at the specification's Cx. CF and C0 must therefore be set before
ACT rises and held until READY rises. A change across edges 0 and 1 of
period 1 leaves the codes at 0 through period 2 and period 3 loads them, so
the first pair after READY still uses one code. Whether the sample of
period 3 then meets the wake-up settling of section 5 was not simulated.

A code pair is usable when both converters hold their elements within
their swing and OUT stays within 0.25 V to 1.37 V at every MIM corner.
Section 6 gives the CF codes that the swing sweep found usable for each
range of C0. The shorter rule VREF*Cx/Cf <= 0.55 V and
VREF*Cref/Cf <= 0.44 V with nominal MIM values, together with the OUT
range, gives the same codes but one (CF = 3 with C0 = 24, which the sweep
admits).

## 4 Operation

### 4.1 Conversion

EXC steps from VSSA to VREF once per period, and the sensor's charge lands
on the feedback capacitor of the converter that holds SNS. The reference
array is stepped the other way on its own drive node. The difference
amplifier adds the two double-sampled steps with gain Cs/Cfb, and a fixed
capacitor Coff, stepped with the excitation, places the zero reading below
VREF. The output of a pair-averaged reading is

    OUT = VREF * (1 - Coff/Cfb) + (Cs/Cfb) * (VREF/Cf) * (Cx - Cref)

with Cs = 6 pF, Cfb = 3 pF and Coff = 0.75 pF. At CF = 3 and C0 = 20
(Cref = 5 pF) OUT moves from 0.675 V to 1.125 V for Cx from 5 pF to 9 pF,
which is the full scale (FS) of the specification's rows, so 0.1 % FS is
4 fF. The gain follows VREF over the absolute value of Cf, which the kit's
MIM corners move by -12 % to +14 % (0.1125 V/pF at tt, 0.0992 V/pF with
MIM high and 0.1286 V/pF with MIM low at CF = 3), so the absolute sensor
value needs a system calibration.

The sensor and the reference swap converters with CHOP, and their
excitation polarity goes with them, so OUT keeps its sign while the
converters' mismatch changes sign. The ADC must average the two samples of
each chop pair to cancel it. A pair is the CHOP = 1 sample followed by the
CHOP = 0 sample, and the first pair is that of periods 3 and 4, starting
with READY.

### 4.2 Phase table

Every switch edge falls on its own CLK edge, and the code load shares edge 2
with the return of the excitation, while RST and AZ hold every summing node.
The table lists the events of
one interface period by rising CLK edge. The excitation delay after RST
opens is exc_delay_us of bench phase_delay (0.0516 us at tt, 0.0896 us at
slow_cold and 0.0347 us at fast_hot, schematic, signoff sim on commit
4186f7e).

| Edge | Event                                                                  |
|------|------------------------------------------------------------------------|
| 0    | AZ closes (difference amplifier auto-zero), CF and C0 are sampled      |
| 1    | RST closes on both converters, CF and C0 are compared with their sample |
| 2    | EXC and Coff return to VSSA, REXC to VREF, and in a period that opens a pair the codes load if the comparison agreed |
| 3    | crossbar opens                                                         |
| 4    | crossbar closes in the other state, CHOP toggles                       |
| 6    | AZ opens, so the reset levels are sampled while RST holds the summing nodes |
| 7    | RST opens; 52 ns later (tt) EXC and Coff step to VREF, REXC to VSSA    |
| 11   | VALID rises and the ADC starts to acquire                              |
| 15   | VALID falls and the ADC holds its sample                               |

### 4.3 Timing diagram

The diagram shows one period in RUN, four characters per CLK cycle, with
each column group starting at the rising CLK edge named above it.

```
Edge    0   1   2   3   4   5   6   7   8   9   10  11  12  13  14  15  0
CLK     --__--__--__--__--__--__--__--__--__--__--__--__--__--__--__--__--__
AZ      ------------------------________________________________________----
RST     ____------------------------________________________________________
EXC     --------____________________----------------------------------------
XA|XB   ------------____----------------------------------------------------
CHOP    ________________----------------------------------------------------
VALID   ____________________________________________----------------________
```

XA|XB high means the crossbar is closed in one of its two states. The
VALID window lasts four CLK cycles (31 us). OUT settles within a few
microseconds of the excitation step at edge 7 and holds the reading until
AZ closes at the next edge 0. The charge that the ADC's sampling capacitor
takes at edge 11 is settled again well inside the window.

### 4.4 Power modes

A power-on reset holds the sequencer in OFF until VDDD is up. ACT passes a
two-flip-flop synchroniser and a third register, and the state acts only
when the last two agree, so a level on ACT that only one CLK edge samples is
ignored. The table gives the power modes.

| Mode | Entered by                         | State of the macro                                        |
|------|------------------------------------|-----------------------------------------------------------|
| OFF  | power-on reset, ACT low            | bias and OTAs off, every switch open, OUT pulled to VSSA, CLK gated from every flip-flop but the synchroniser |
| WAKE | 4th rising CLK edge after ACT rises | bias on, period 1 with RST and AZ closed throughout        |
| RUN  | end of period 1                    | period 2 is the first conversion, READY rises at edge 11 of period 3 |

After ACT falls, CLK must run for 4 more rising edges. On the 4th of them
the bias, the OTAs and READY turn off and the codes clear, and CLK may then
be stopped. A CLK stopped earlier leaves the macro at its active current.
ACT may fall in any period, period 1 included.

A level on ACT that two or more edges sample acts in full. The table gives
the cases, with edges counted from the first rising CLK edge after ACT
first changes.

| ACT                                       | Result                                   |
|-------------------------------------------|------------------------------------------|
| high in OFF, sampled by one edge          | ignored                                  |
| high in OFF, sampled by exactly two edges | period 1 on the 4th edge, OFF on the 6th |
| low in RUN, sampled by one edge           | ignored                                  |
| low in RUN, sampled by exactly two edges  | OFF on the 4th edge, period 1 on the 6th |
| low in RUN, sampled by exactly three edges | OFF on the 4th edge, period 1 on the 7th |

A new period 1 after OFF starts a new wake-up, and READY rises again at
edge 11 of its period 3. The self-checking bench runs every case of the
table and a fall of ACT in period 1 (rows logic_bench and logic_checks).

## 5 Electrical characteristics

The table below gives the macro's figures over the three corners of the
specification: tt (tt, 1.8 V, 27 C, MIM nominal), slow_cold (ss, 1.62 V,
-40 C, MIM and resistors high) and fast_hot (ff, 1.98 V, 85 C, MIM and
resistors low). Min and Max are taken over the corners and name the corner
that gave them. The View column says "schematic" where every block is its
schematic and "schematic, cv_core extracted" where both converters are the
drawn core's extracted netlist (capacitance only). "model" marks a figure of
the real-number model. In the transfer, stray and residual benches the
sequencer runs as RTL in d_cosim. In the wake-up and power-up benches it
is the Yosys gate netlist of kit cells, and in the power-down bench the
routed gate netlist of the stock flow, with its clock tree and buffers
(doc/notes/flow-gate-netlist.md). Noise is an estimate from
.noise per phase, not a transient noise simulation.

The table is written by `scripts/datasheet_table.py` from the spec folder
of one whole sign-off run (here run "CI 04ada3f", the run of the README's
results table, `.ci/run` on a clean clone of 04ada3f, SIGNOFF PASS) with

    PYTHONPATH=scripts build/venv/bin/python scripts/datasheet_table.py SPEC/values.csv \
        --spec SPEC --run "CI 04ada3f" --update doc/datasheet.md

so that a later run redraws it. Corners at which a row is not held (the
active current is held at tt only) are read from the bench's own log in
the same run. The model's agreement is the largest difference between the
model's and the transistors' pair-averaged outputs over dC = 0 to 4 pF,
each at the same corner, the model taking every parameter from block decks
at that corner (README section 4).

<!-- electrical characteristics: begin -->
| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Limit | View | Run |
|---|---|---|---|---|---|---|---|---|
| Gain error | dC = 0 to 4 pF, C0 = 5 pF, Cp1 = Cp2 = 20 pF | -0.1679 (fast_hot) | -0.1366 | -0.1193 (slow_cold) | % | >= -2, <= 2 | schematic, cv_core extracted | CI 04ada3f |
| Nonlinearity (endpoint) | as gain error, 1 pF steps | 0.002453 (fast_hot) | 0.002833 | 0.003896 (slow_cold) | % FS | <= 0.1 | schematic, cv_core extracted | CI 04ada3f |
| Stray shift, Cp2 0 to 20 pF | dC = 4 pF, Cp1 = 20 pF | 0.2148 (fast_hot) | 0.7398 | 1.272 (slow_cold) | fF | >= -15, <= 15 | schematic, cv_core extracted | CI 04ada3f |
| Stray shift, Cp2 0 to 50 pF | dC = 4 pF, Cp1 = 50 pF | -0.05514 (fast_hot) | 1.185 | 2.562 (slow_cold) | fF | >= -15, <= 15 (stretch) | schematic, cv_core extracted | CI 04ada3f |
| Noise per pair-averaged sample | estimate from .noise, Cx = 9 pF, C0 = 5 pF, Cp1 = Cp2 = 20 pF | 1.326 (slow_cold) | 1.524 | 1.701 (fast_hot) | fF rms | <= 2 | schematic | CI 04ada3f |
| Residual at Cx = Cref | C0 = 5 pF, 16 mismatch samples a corner, typical is the tt mean | -2.264 (slow_cold) | 0.7561 | 3.468 (fast_hot) | fF | >= -5, <= 5 | schematic, cv_core extracted | CI 04ada3f |
| Settling of period 3 after ACT | dC = 4 pF, against the settled sample | 4.561e-05 (slow_cold) | 0.002081 | 0.002081 (tt) | % FS | <= 0.1 | schematic, cv_core extracted | CI 04ada3f |
| OTA phase margin, worst loop | every feedback configuration, 10 pF or more on OUT | 66.58 (slow_cold) | 75.54 | 80.23 (fast_hot) | deg | >= 55 | schematic | CI 04ada3f |
| Bias start-up | to 1 % of the final current | 0.9164 (fast_hot) | 1.092 | 1.719 (slow_cold) | us | <= 50 | schematic | CI 04ada3f |
| Active current, VDDA + VDDD | one chop pair after READY | 41.9 (slow_cold) | 63.22 | 91.02 (fast_hot) | uA | <= 70 at tt | schematic, cv_core extracted | CI 04ada3f; other corners from the bench logs |
| Power-down current, CLK running | ACT low, VDDA, VDDD and VREF; sequencer kit cells without junction areas or wiring capacitance, so the figure reads low | - | 119.3 (fast_hot) | - | nA | <= 500 at fast_hot | schematic, cv_core extracted | CI 04ada3f |
| Power-down current, CLK stopped | CLK stopped after the 4th edge; sequencer kit cells without junction areas or wiring capacitance, so the figure reads low | - | 49.7 (fast_hot) | - | nA | <= 500 at fast_hot | schematic, cv_core extracted | CI 04ada3f |
| Model against transistors | pair-averaged transfer output | 0.02563 (fast_hot) | 0.038 | 0.0427 (slow_cold) | % FS | <= 0.5 | model against schematic, cv_core extracted | CI 04ada3f |
| Model gain error less the transistors' | dC = 0 to 4 pF, 16 fF across converter A's Cf | -0.03932 (slow_cold) | -0.01336 | -0.0005084 (fast_hot) | % | >= -0.05, <= 0.05 | model against schematic, cv_core extracted | CI 04ada3f |
| Model chop split against the transistors' | each pair, 16 fF across converter A's Cf | 0.0003144 (tt) | 0.0003144 | 0.004495 (slow_cold) | % FS | <= 0.02 | model against schematic, cv_core extracted | CI 04ada3f |
<!-- electrical characteristics: end -->

Records run outside CI complete the table. The residual over 100
fixed-seed mismatch samples at tt (`make mismatch` on 04ada3f, schematic
with the extracted core) reads -0.24 fF to +3.09 fF with a mean of
+0.87 fF and a sigma of 0.71 fF, none outside 5 fF (doc/mismatch.md). The range crossings
(`make crossings` on 04ada3f, doc/crossings.md) met every row that a
crossing bench feeds at six crossing corners, except the stretch row
noise_1ff; the smallest phase margin there is 56.94 deg, at ss with
1.62 V, -40 C and the passives low. On the
model, the swing sweep over every code (doc/swing.md), the fine transfer
over every usable code (doc/transfer_fine.md) and a long noise record
(doc/noise_record.md) run with the parameters that bench model_blocks
gives at each corner in the same record. The swing sweep ran on a2c4302;
the fine transfer and the noise record ran on 0080d2e and b835c76, before
the OTA and switch changes of 04ada3f, and were not run again.

The sequencer and the model have the figures below. The logic figures
come from Icarus on the RTL and the model, the flow figures from the
routed sequencer timed alone at each Liberty corner with a 5 % derate, and
the OTA gain from the block deck that gives the model its parameters, all
from run CI 04ada3f.

| Parameter                              | Figure                        | Limit  | View       | Run        |
|----------------------------------------|-------------------------------|--------|------------|------------|
| Self-checking bench, failures          | 0 of 10595 checks             | 0, at least 100 checks | model, RTL | CI 04ada3f |
| Reset test, unknown outputs            | 0                             | 0      | RTL        | CI 04ada3f |
| Phase-table checks, failures           | 0 of 153                      | 0      | RTL        | CI 04ada3f |
| Code-capture pairs, failures           | 0 of 76, with 128 code changes | 0, at least 128 changes | model, RTL | CI 04ada3f |
| Routing and antenna violations         | 0                             | 0      | routed sequencer | CI 04ada3f |
| Setup slack, slow / fast corner        | 18.261 ns / 19.462 ns         | 0 or more | routed sequencer | CI 04ada3f |
| Hold slack, slow / fast corner         | 0.621 ns / 0.154 ns           | 0 or more | routed sequencer | CI 04ada3f |
| OTA DC gain over 0.25 V to 1.37 V      | 89.37 dB (fast_hot) to 104.46 dB (tt), 104.02 dB at slow_cold | 80 dB or more | schematic | CI 04ada3f |

The worst setup slack is on the 20 ns bound of the asynchronous por_n
path, not on a clocked path. The routed sequencer has 165 cells, among
them 32 flip-flops, the clock gate, 11 clock-tree buffers, 3 clock delay
buffers, 4 clock load cells and 26 delay cells (clkdlybuf4s15_1). The power-down bench
simulates that netlist, less its filler and tap cells, which hold no
devices.

## 6 Usable CF for each C0

A code pair is usable for a sensor when both converters hold their
elements within the OTA's range and OUT stays within 0.25 V to 1.37 V for
every Cx from Cref to Cref + 4 pF at every MIM corner. The swing sweep
(doc/swing.md, `make swing`, model with the parameters of bench
model_blocks at each corner) ran every pair. The table gives the CF codes
usable for each range of C0 and the largest span above Cref that fits for
every CF ("-" where Cx = Cref itself does not fit).

<!-- usable cf: begin -->
| C0 codes | Cref (pF)    | Usable CF | Span CF = 0 | Span CF = 1 | Span CF = 2 | Span CF = 3 |
|----------|--------------|-----------|-------------|-------------|-------------|-------------|
| 0 to 1 | 0.00 to 0.25 | 2, 3 | 1.25 | 2.50 | 4.00 | 5.25 |
| 2 to 8 | 0.50 to 2.00 | 3 | 0.50 to 1.25 | 2.25 to 2.50 | 3.75 | 5.00 to 5.25 |
| 9 to 16 | 2.25 to 4.00 | 3 | - | 1.00 to 2.25 | 3.50 to 3.75 | 4.75 to 5.00 |
| 17 to 24 | 4.25 to 6.00 | 3 | - | - | 1.50 to 3.25 | 4.00 to 4.75 |
| 25 | 6.25 | none | - | - | 1.25 | 3.75 |
| 26 to 31 | 6.50 to 7.75 | none | - | - | - | 2.25 to 3.50 |
<!-- usable cf: end -->

Every usable pair is limited at fast_hot, where the MIM capacitors are
12.5 % low. CF = 3 at C0 = 24 brings the sensor converter to 0.258 V at
Cx = 10 pF, 8 mV inside the OTA's measured range, although
VREF*Cx/Cf = 0.5625 V exceeds the nominal rule's 0.55 V. CF = 2 at C0 = 1
brings OUT to 1.365 V. Both edge points were run once on transistors at
fast_hot (schematic, cv_core extracted, doc/swing.md). They read a gain
error of -0.20 % and an INL of 0.0033 % FS at CF = 3, C0 = 24, and
-0.19 % and 0.00055 % FS at CF = 2, C0 = 1. The present model meets
their top levels within 0.05 mV and their gain errors within 0.012 %. The
table and the plot below are of the run "make swing on a2c4302" (model,
record doc/swing.csv); the edge points on transistors ran before the OTA
change of 04ada3f and were not run again.

![Span that fits](swing_span.png)

## 7 Typical curves

Every plot in this datasheet is drawn by `scripts/plot_results.py` from
the spec folder of run CI 04ada3f and from the records in doc, with

    PYTHONPATH=scripts build/venv/bin/python scripts/plot_results.py SPEC --out doc \
        --layout build/layout/cv_core.gds

where each caption names the run or record. The layout picture goes
through `scripts/plot_layout.py` under the Python that has the klayout
module ($PYTHON_EXE).

The transfer at tt, both chop states and their pair average, with the
distance of each pair average from the endpoint line (schematic, cv_core
extracted, run CI 04ada3f):

![Transfer at tt](transfer_tt.png)

The distance from the endpoint line at the three corners (schematic,
cv_core extracted, run CI 04ada3f):

![Nonlinearity at the corners](inl_corners.png)

The terms of the noise estimate per reading at the three corners, with the
pair-averaged total in the legend (schematic, estimate from .noise, run
CI 04ada3f). The difference amplifier's auto-zero sample is the largest
term:

![Noise terms](noise_terms.png)

The reading shift against Cp2 at dC = 4 pF (schematic, cv_core extracted,
run CI 04ada3f):

![Stray shift](stray_shift.png)

The residual at Cx = Cref over 100 mismatch samples at tt (schematic,
cv_core extracted, record doc/mismatch_residual.csv of `make mismatch` on
04ada3f):

![Residual over mismatch](residual_histogram.png)

The wake-up at tt, from ACT rising at 20 us to the settled samples, with the
sequencer as the gate netlist (schematic, cv_core extracted, run
CI 04ada3f):

![Wake-up at tt](wakeup_tt.png)

The gain error and INL of every usable code at the three corners, on the
model with noise off (model, record doc/transfer_fine.csv of
`make transfer-fine`, doc/transfer_fine.md):

![Fine transfer on the model](transfer_fine.png)

The pair-averaged noise of 2000 pairs at tt on the model, against the
estimate that the model was given (model, record doc/noise_record.csv of
`make noise-record`, doc/noise_record.md):

![Noise record on the model](noise_record.png)

## 8 Application notes

### 8.1 Sensor connection

The sensor's drive electrode goes to EXC and its sense electrode to SNS.
EXC is driven between VSSA and VREF and settles 70 pF (Cx 9 pF, Cp1
50 pF and wiring) within 0.16 us at slow_cold (bench exc_settle, schematic,
`make crossings` on 04ada3f), so Cp1 up to 50 pF only loads the driver.
SNS sits on a virtual ground at VREF and the shift of the reading with Cp2
depends on the OTA's gain. The sensor's shunt leakage Gp carries current
only between RST opening and the excitation step (52 ns at tt, section
4.2), and while SNS settles after the step. A Gp of 1 nS moves the
pair-averaged reading by -0.491 fF at tt against Gp = 0 (row
dr1_gp_leakage, CI 04ada3f, extracted core).

### 8.2 Strays

Keep Cp2 at 20 pF or below for the characteristics of section 5. Cp2 adds
to the converter's noise gain, so the noise grows with it, and it slows the
converter's loops. At slow_cold and CF = 3 (Cx = 9 pF) the reset loop
crosses unity gain at 180 kHz with Cp2 = 20 pF and 148 kHz with 50 pF, a
closed-loop time constant of 0.88 us and 1.08 us, and the sense loop at
83 kHz and 52 kHz (1.91 us and 3.09 us). These are the fu_khz figures of
bench stability (schematic, run CI 04ada3f), with the time constant taken
as 1/(2 pi fu). The reset loop keeps the least phase margin at CF = 0,
66.6 deg with Cp2 = 20 pF and 60.6 deg with 50 pF at slow_cold. With
50 pF on Cp1 and Cp2 the stray shift stays within 2.6 fF at every corner
(stretch row stray_shift_50p, CI 04ada3f, extracted core). A guard ring around SNS should be driven by
nothing but VREF.

### 8.3 ADC sampling

The ADC samples OUT while VALID is high and holds at the falling edge of
VALID, which is edge 15. The benches model the ADC as a 10 pF capacitor
connected through 1 kohm and discharged between samples. A hold 1 ns
earlier or later moves the held sample by -1.2e-7 % FS and -1.9e-7 % FS at
tt (rows dr2_hold_early and dr2_hold_late, CI 04ada3f, extracted core), so
the ADC's hold timing is not critical. The ADC should take one sample in
each period and average each pair, the CHOP = 1 sample with the CHOP = 0
sample after it. READY rises at edge 11 of period 3 with the first sample
whose settling meets section 5, and that sample opens the first pair
(rows r8_ready_period and wakeup, CI 04ada3f at every corner, extracted
core).

### 8.4 VREF decoupling

VREF is the virtual ground of all three amplifiers and the excitation
level, so its noise and steps enter the reading directly. Place 100 nF at
the pin. With Cx = 9 pF and Cp1 = 20 pF the macro draws 31.9 pC from VREF
per period, 0.255 uA on average over one chop pair after READY (vref_ua of
bench wakeup at tt, CI 04ada3f, extracted core). Most
of it excites Cp1 + Cx, so it grows by 0.9 pC for each picofarad on EXC.
The benches feed VREF through 100 ohm from a 0.9 V source.

## 9 Layout

One C-V converter core (its OTA, its Cf array and its RST T-switch) is
drawn by `layout/cv_core.tcl` with the kit's device generators. The OTA's
input pair is a common centroid with dummies, and the 64 Cf units form an
8 x 8 common centroid inside a ring of dummy units. The core measures
485.6 um by 299.7 um (145,552 um2, `signoff run signoff/core.toml`), passes
DRC and LVS in that configuration, and every whole-circuit bench simulates
its extracted netlist for both converters. The picture is drawn from the
GDS of `make layout` on 04ada3f (section 7).

![Converter core layout](cv_core_layout.png)

## 10 Rows not met

Every binding row of run CI 04ada3f is met, and both configurations end
in SIGNOFF PASS. The stretch row below is not met, and its best figure is
given. It gates nothing.

| Row                  | Best figure                              | Limit        | View      | Run        |
|----------------------|------------------------------------------|--------------|-----------|------------|
| noise_1ff (stretch)  | 1.326 fF (slow_cold) to 1.701 fF (fast_hot), 1.524 fF at tt | 1 fF rms | schematic, estimate | CI 04ada3f |

The auto-zero sample of the difference amplifier is the largest term
(section 7), and the crossings read up to 1.978 fF at ff_passive_high.
