# Residual over Mismatch

`make mismatch` runs bench residual at tt over 100 fixed-seed mismatch
samples (`signoff sim signoff/readout.toml residual --corner tt
--samples 100`) and `scripts/mismatch_summary.py` summarises the row
residual. Each sample is the whole circuit, with both converters as the
extracted core, the sequencer as RTL in d_cosim, Cx equal to the kit's
nominal value of the reference array at C0 = 20 (4.9997 pF at tt), CF = 3,
Cp1 = Cp2 = 20 pF and Gp = 1 nS.

## Run of commit daabe8b

| Figure                         | Value                 |
|--------------------------------|-----------------------|
| samples                        | 100                   |
| mean                           | -0.881 fF             |
| sigma                          | 0.784 fF              |
| worst                          | -2.577 fF (sample 20) |
| largest                        | +1.527 fF             |
| samples outside -5 fF to 5 fF  | 0                     |

The same run's one case without mismatch, the run of row dr1_gp_leakage,
read the residual at -0.885 fF and the Gp difference at -0.385 fF. No sample missed 5 fF, so no split of the
mismatch terms was run on this design.

## Earlier runs

With one plain T-switch as the auto-zero switch, an earlier 100-sample run
of the same target read a mean of -3.41 fF, sigma 0.83 fF and a worst of
-5.79 fF, two samples outside 5 fF. The systematic part was the switch's
channel charge on the difference amplifier's summing node, which the pair
average does not cancel; doc/notes/diffamp-az-injection.md gives the split
by bench diffamp_step and the charge-balanced switch that replaced it.

The systematic -4.4 fF that the residual once read at slow_cold without
mismatch came from ngspice's default reltol, not from the circuit
(doc/notes/bench-reltol.md).

The rows residual (tt), residual_slow_cold and residual_fast_hot hold 16
samples each in every `signoff run`; the README's table gives their range.
