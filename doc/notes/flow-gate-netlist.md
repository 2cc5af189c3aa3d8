# Sequencer: Routed Netlist in the Gate-Level Benches

## 1 Problem

The gate-level benches (powerdown, powerup, wakeup, seq_leak) and
`make logic-gates` simulated the sequencer as Yosys mapped it, without the
clock tree, port buffers and hold buffers that the stock flow adds. The
flow's own netlist (6_final.v) did not compile with the reset testbench,
because Icarus could not bind `dut.tick`.

## 2 Cause

OpenROAD writes each bit of an inner bus as an escaped scalar wire
(`\tick[0] `), so the routed netlist has no vector named tick. Filler and tap
cells are already left out of 6_final.v, and their SPICE subcircuits hold no
devices anyway. The flow places no decap cells.

## 3 Fix

scripts/flow_netlist.py joins such bits into vectors, and build/gates/ is now
made from the routed netlist through Yosys JSON and scripts/gates_to_spice.py
as before. The two netlists compare as follows.

| Netlist                  | Yosys mapping | Routed by the stock flow                 |
|--------------------------|---------------|------------------------------------------|
| Cells                    | 87            | 153                                      |
| Transistors              | 1104          | 1808                                     |
| Flip-flops, clock gate   | 24, 1         | 24, 1                                    |
| Clock tree               | none          | 11 clkbuf_8, 2 clkbuf_1 loads            |
| Port buffers             | none          | 26 clkdlybuf4s15_1                       |
| Hold buffers             | none          | 14 dlygate4sd3_1                         |

`make logic-gates` on the routed netlist gave 0 unknown outputs and 0 failed
phase checks out of 154. Bench powerdown at fast_hot (signoff sim, one
core each, one run after the other) gave the figures below.

| Figure              | Yosys mapping | Routed    |
|---------------------|---------------|-----------|
| idd_na              | 35.4 nA       | 106.3 nA  |
| idd_stop_na         | 30.0 nA       | 44.0 nA   |
| idd_after_stop_na   | 29.9 nA       | 44.4 nA   |
| rtl_mismatches      | 0             | 0 of 189  |
| ready_at_fall       | 1             | 1         |
| Run time            | 19 min        | 43.5 min  |

With the clock stopped the added cells leak 14 nA more. With the clock
running in OFF, the buffers between CLK and the clock gate still switch at
128 kHz and draw 62 nA, against 5 nA for the Yosys netlist. Every figure
stays well inside the specification's 500 nA. The run time grows faster
than the transistor count, and the gate-level benches take about 2.3 times
as long.

## 4 Split between the benches

Bench powerdown runs once (fast_hot), and its rows are about the leakage
that the added cells bring, so it simulates the routed netlist
(build/gates/sequencer.spice). The wake-up and power-up benches run eight
times in sign-off, about 30 minutes each on the Yosys netlist, and would
take about 70 minutes each, close to the benches' 90-minute limit, which
would add about 40 minutes to CI. They simulate the Yosys mapping of the
same RTL (build/gates/synth/, made by rtl/sequencer_gates.tcl). Both
netlists follow the RTL: the routed one in `make logic-gates`, the Yosys one
in the rows r2_gate_sequencer_rtl_wakeup and r2_gate_sequencer_rtl_powerup.
The rows of those two benches concern analog settling and sequencing, where the clock tree's nanoseconds
do not count. The routed clock tree adds about 60 nA at 128 kHz to the
active current, which is 0.1 % of it.
