# No Level Shift Between VDDD and VDDA

## 1 Failure

phase_driver ran on VDDD, and every drive it made went into cells on VDDA.
A gate driven to VDDD does not turn off a PMOS whose source is on VDDA when
VDDA is the higher supply, and EN drives such devices in the OTA (XSWBP) and
in the bias cell (XMPY, XSWPG). Both supplies may lie anywhere from 1.62 V to
1.98 V independently.

Bench transfer at fast_hot with VDDD at 1.62 V (`--at vddd=1.62`) on the
design before this change (commit f1dcedb) read a gain error of -2.05 % and
an inl of 0.79 % FS, against 2 % and 0.1 % FS.

## 2 Fix

Every sequencer output that enters the analog domain passes a level shifter
(cell level_shifter). An input inverter on VDDD drives two nfet pull-downs of
a cross-coupled hvt PMOS latch on VDDA, and an inverter on VDDA buffers the
latch. The pull-downs are sized to win against the latch load at
VDDD = 1.62 V, VDDA = 1.98 V, ss and -40 C. It draws no static current.

spice/switch_drive.spice holds the 14 shifters, phase_driver and the
non-overlapping buffers. phase_driver now builds every analog drive on
VDDA and VSSA. Only its VALID, READY and CHOP output stages stay on VDDD,
because those pins go to the microcontroller.

## 3 Result

The table below gives bench transfer at fast_hot with `--at vddd=1.62`,
before (commit f1dcedb) and after (branch drive).

| Design       | gain_error_pct | inl_pct |
|--------------|----------------|---------|
| Before       | -2.046         | 0.793   |
| After        | -0.046         | 0.015   |

Both runs were made by signoff sim on a scratch copy of the tree whose
bench/environment.spice and spice/sequencer_cosim.spice drive VDDD, CLK,
ACT, the code pins and the sequencer's bridges from {vddd}. On this branch
those two files still use {vdd}, so signoff refuses `--at vddd` for the
transfer deck, and the edit was not committed here.

Bench phase_delay also runs one shifter at each crossing (VDDD 1.62 V into
VDDA 1.98 V, and the reverse) at the corner's process and temperature. The
delays from half input swing to half output swing are given below (signoff
sim on branch drive).

| Corner    | ls_up_rise_ns | ls_up_fall_ns | ls_down_rise_ns | ls_down_fall_ns |
|-----------|---------------|---------------|-----------------|-----------------|
| tt        | 0.160         | 0.360         | 0.173           | 0.456           |
| slow_cold | 0.197         | 0.391         | 0.248           | 0.502           |
| fast_hot  | 0.143         | 0.296         | 0.138           | 0.357           |

In the same bench a second drive sees both supplies ramp from 0 V in 5 us
with every sequencer line low, as the power-on reset holds them. Every drive
ends at its off level within 0.11 uV (off_state_error_v, all three corners).
Bench phase_delay at fast_hot with `--at vddd=1.62` (signoff sim on branch
drive) gives a smallest gap of 1.435 ns and an excitation delay of 0.036 us,
as at fast_hot alone.

The whole circuit with VDDD above VDDA (slow_cold with `--at vddd=1.98`) was
not run.
