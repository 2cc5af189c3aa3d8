# Power-Down Leakage of the Switch Drive

## 1 Failure

Bench powerdown at fast_hot read 3519 nA with the clock running and 3504 nA
with it stopped (run CI cdb396c), against the specification's 500 nA. Nearly
all of it came from VDDD through phase_driver. Every input of the cell is low
in OFF, so each inverter had one PMOS off with the full supply across it, and
its 68 pfet_01v8 devices at L = 0.15 um leak about 46 nA per micrometre of
width at ff, 1.98 V and 85 C.

## 2 Fix

Every PMOS of the drive is pfet_01v8_hvt, in phase_driver and in the two new
cells level_shifter and nonoverlap. This includes the long-channel devices of
the excitation delay and of the gap delay, so that no exception has to be
argued. The NMOS devices stay nfet_01v8 at L = 0.15 um, as in the kit's
standard cells. The hvt PMOS is weaker, but the excitation delay and the
drive edges stay within their targets (bench phase_delay, in the note
Overlapping Complementary Drives).

## 3 Result

The table below gives bench powerdown at fast_hot, signoff sim on branch
drive, against the run CI cdb396c.

| Figure            | Row                        | Before (nA) | After (nA) |
|-------------------|----------------------------|-------------|------------|
| idd_na            | powerdown_current          | 3519.09     | 45.02      |
| idd_stop_na       | dr7_clock_stopped          | 3504.03     | 29.96      |
| idd_after_stop_na | s3_clock_stopped_after_act | 3504.16     | 30.22      |

With the clock running the after case splits into 13.2 nA from VDDA,
28.6 nA from VDDD and 3.3 nA from VREF. With the clock stopped VDDD falls to
13.4 nA. Bench phase_delay prints the static current of the whole drive
(shifters, phase_driver and non-overlapping buffers) a microsecond after its
last edge as drive_idle_na, 11.2 nA at fast_hot.
