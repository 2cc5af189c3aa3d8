# Residual over Mismatch

`make mismatch` runs bench residual at tt over 100 fixed-seed mismatch
samples (`signoff sim signoff/readout.toml residual --corner tt
--samples 100`) and `scripts/mismatch_summary.py` summarises the row
residual. Each sample is the whole circuit, with both converters as the
extracted core, the sequencer as RTL in d_cosim, Cx equal to the kit's
nominal value of the reference array at C0 = 20 (4.9997 pF at tt), CF = 3,
Cp1 = Cp2 = 20 pF and Gp = 1 nS.

## Present circuit: run of commit 04ada3f

`make mismatch MISMATCH_JOBS=6` on 04ada3f, all 100 samples finished;
`scripts/mismatch_summary.py` printed the figures below from
build/mismatch/values.csv, and the lowest value is read from the same
file. doc/mismatch_residual.csv keeps the 100 values of that run.

| Figure                         | Value                 |
|--------------------------------|-----------------------|
| samples                        | 100                   |
| mean                           | +0.866 fF             |
| sigma                          | 0.708 fF              |
| lowest                         | -0.242 fF (sample 67) |
| worst (largest magnitude)      | +3.085 fF (sample 36) |
| samples outside -5 fF to 5 fF  | 0                     |

The same `make mismatch` also ran row dr1_gp_leakage (two pairs, no
mismatch) at tt: residual_ff +1.019 fF and gp_delta_ff -0.491 fF, against
0.5 fF.

## Previous OTA and RST switch: run of commit ca5d763

The same target on ca5d763, before the OTA and switch changes of 04ada3f
(35 pF Miller capacitance, narrower RST and auto-zero T-switches;
doc/notes/ota-reset-loop-margin.md), read a mean of +0.099 fF, sigma
0.770 fF, -1.534 fF (sample 20) to +2.428 fF (sample 89), none outside
5 fF, and dr1_gp_leakage at -0.385 fF. The mean moved by +0.77 fF and the
sigma by -0.06 fF; no run split the move among the changes.

## Previous auto-zero switch: run of commit daabe8b

The whole 100-sample run, with the auto-zero switch of daabe8b (2/4 ;
3/3 um, both gates on one phase):

| Figure                         | Value                 |
|--------------------------------|-----------------------|
| samples                        | 100                   |
| mean                           | -0.881 fF             |
| sigma                          | 0.784 fF              |
| worst                          | -2.577 fF (sample 20) |
| largest                        | +1.527 fF             |
| samples outside -5 fF to 5 fF  | 0                     |

Its one case without mismatch, the run of row dr1_gp_leakage, read the
residual at -0.885 fF and the Gp difference at -0.385 fF. That switch held
the lock's corners but read -7.4 fF at ff_hot_low (doc/crossings.md), which
is why it was replaced.

No recorded sample missed 5 fF, so no split of the mismatch terms was run
on any of these designs.

## Earlier runs

With one plain T-switch as the auto-zero switch, an earlier 100-sample run
of the same target read a mean of -3.41 fF, sigma 0.83 fF and a worst of
-5.79 fF, two samples outside 5 fF. The systematic part was the switch's
channel charge on the difference amplifier's summing node, which the pair
average does not cancel; doc/notes/diffamp-az-injection.md gives the split
by bench diffamp_step and the switch that replaced it.

The systematic -4.4 fF that the residual once read at slow_cold without
mismatch came from ngspice's default reltol, not from the circuit
(doc/notes/bench-reltol.md).

The rows residual (tt), residual_slow_cold and residual_fast_hot hold 16
samples each in every `signoff run`; the README's table gives their range.
