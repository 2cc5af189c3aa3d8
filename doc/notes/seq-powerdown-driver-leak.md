# Sequencer: Power-Down Current Set by the Phase Driver

## 1 Problem

Bench powerdown misses the specification's 500 nA at fast_hot by a factor of
seven. The sequencer is the synthesised gate netlist, ACT is low and the
state is OFF. The bench gave the following pin currents.

| Figure            | Clock running | Clock stopped |
|-------------------|---------------|---------------|
| VDDA (nA)         | 2.9           | 2.9           |
| VDDD (nA)         | 3513          | 3498          |
| VREF (nA)         | 3.3           | 3.4           |
| Total (nA)        | 3519          | 3504          |

VDDA and VREF are well inside their budgets of 150 nA and 50 nA. VDDD is
17 times its budget of 200 nA.

## 2 Cause

A copy of the deck with one ammeter in the VDDD line of each block of the
macro split the VDDD current as follows (fast_hot, clock stopped).

| Block                     | VDDD current (nA) |
|---------------------------|-------------------|
| phase_driver              | 3485              |
| sequencer (gate netlist)  | 11                |
| readout_core (por)        | 0.1               |

With the clock running the sequencer adds about 15 nA for the synchroniser
and the clock gate.

In OFF every input of phase_driver is low, so one device of each inverter is
off with the full supply across it. The off devices that matter are the
pfet_01v8 at L = 0.15 um, about 80 um wide in all. An operating point of the
cell alone with every input low gave 3.48 uA, with 368 nA in each 8 um
output PMOS (46 nA/um). The NMOS devices leak picoamperes. The minimum
length of the regular-Vt PMOS is what leaks, as an 8 um device with VGS = 0
and 1.98 V across it shows at fast_hot.

| Device, W = 8 um        | L (um) | Off current |
|-------------------------|--------|-------------|
| pfet_01v8               | 0.15   | 368 nA      |
| pfet_01v8               | 0.25   | 7.1 pA      |
| pfet_01v8               | 0.35   | 0.33 pA     |
| pfet_01v8_hvt           | 0.15   | 63 pA       |

The kit's standard cells use pfet_01v8_hvt, which is why the sequencer
itself stays near 11 nA.

## 3 Fix

The fix belongs to phase_driver. Every PMOS of the drive logic is now
pfet_01v8_hvt, and the drives run on VDDA behind level shifters (notes
drive-powerdown-hvt.md and drive-level-shift.md). Bench powerdown at
fast_hot then read 45.0 nA with the clock running and 30.0 nA with it
stopped (signoff sim on the drive rework, before the drawn core was used).
No change in the sequencer was needed for this row.
