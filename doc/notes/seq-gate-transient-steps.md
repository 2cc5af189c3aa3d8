# Sequencer: Gate Netlist Upset by the Time Step

## 1 Problem

In bench powerdown at fast_hot the synthesised sequencer did not follow the
RTL. The tick counter went from 10 to 12 and from 14 to 1, and on a falling
CLK edge with ACT high the three synchroniser flip-flops cleared together,
so the macro fell back to OFF. READY was low when ACT fell (ready_run_v
84 uV), and row s3_clock_stopped_after_act measured a state that the bench
never reached. The same netlist passes `make logic-gates` in Icarus.

## 2 Cause

The kit's cell netlists give no junction areas, so the inner nodes of the
cells carry only gate charge, a few femtocoulombs. That is below the
simulator's charge tolerance (chgtol, 10 fC), so the truncation-error
control never limits the step while a cell switches. Nodes between two off
transistors have no junction to clamp them, and they rested at 3.1 V and
-6.3 V in the failing run.

CLK had a 10 ns edge, and the steps inside that ramp were 0.6 ns to 4 ns
long. One such step carried the clock inputs of the flip-flops through their
whole transition, and the solution of that step left latches in the wrong
state: the tick flip-flops changed while their gated clock was still at 0 V,
and the trapezoidal steps that followed rang from one point to the next.

The following set-ups were run on the same deck at fast_hot, and every one
of them still upset the sequencer at some edge.

| Set-up                                 | Result                                  |
|----------------------------------------|-----------------------------------------|
| chgtol = 1e-16                         | upsets from the wake edge on            |
| Gear, chgtol = 1e-16                   | tick counted by two                     |
| Gear, chgtol = 1e-17, reltol = 1e-4    | upsets after edge 60, 2.3 times slower  |
| cshunt = 1 fF                          | one synchroniser upset                  |
| cshunt = 2 fF                          | upsets from edge 59 on                  |

A 200 ps PULSE edge cured the power-down bench at fast_hot, but bench wakeup
at tt then gave 143 mismatching phases out of 297. A copy with the sequencer
alone showed the tick counter missing edge 4 of period 1. At that edge the
step went from the start of the rise straight to 208 ps, past the end of the
rise. A PULSE source finds its next corner from floor(t/period) when a step
lands on the start of a period, and rounding there can place t just before
the period boundary, so the corner at the end of the rise is never set.

## 3 Fix

CLK is now a repeated PWL with a 200 ps edge, as on an on-chip clock net
(tclk_edge), whose period starts in the middle of the low phase. Flat
corners follow each edge at 0.3 ns, 1 ns and 3 ns. Every corner lands
exactly and restarts the step at a few picoseconds with backward Euler, so
the flip-flops switch inside short steps. In the standalone copy at tt every
edge then had at least 22 points in the 3.2 ns after it, and no step there
was longer than 1 ns. The supplies still ramp so that the power-on reset
clears every flip-flop.

Each gate-level bench carries the RTL in d_cosim on the same pins and the
macro's own PORB, and scripts/bench_post.py compares the 17 outputs of both
in the middle of every CLK phase after the reset (figure rtl_mismatches).
The power-down bench also prints READY as a fraction of VDDD 10 ns before
ACT falls (ready_at_fall).

The benches gave the following figures with the PWL clock (signoff sim on
branch seq).

| Bench, corner                  | Phases compared | Mismatches | Other                   |
|--------------------------------|-----------------|------------|-------------------------|
| powerdown, fast_hot            | 189             | 0          | ready_at_fall 1.0       |
| wakeup, tt                     | 297             | 0          | settle_pct 0.0021 % FS  |
| wakeup, slow_cold              | 296             | 0          | settle_pct 0.010 % FS   |
| wakeup, fast_hot, VDDD 1.62 V  | 297             | 0          | settle_pct 0.0055 % FS  |
| wakeup, slow_cold, VDDD 1.98 V | 297             | 0          | settle_pct 0.00007 % FS |
| powerup, tt                    | 298             | 0          | settle_pct 0.018 % FS   |

The power-down current is still set by the phase driver
(seq-powerdown-driver-leak.md).
