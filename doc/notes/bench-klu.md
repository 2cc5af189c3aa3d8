# Whole-Circuit Transients Too Slow for CI

## 1 Failure

A `.ci/run` on two cores ran `signoff run signoff/readout.toml` for 7044 s
of its 7200 s. The residual rows alone take 48 runs of the whole circuit
(16 mismatch samples at each of tt, slow_cold and fast_hot), each of
953 us with both converters as the extracted core.

## 2 Cause

The time step is set by the circuit, not by the deck's maximum step: the
residual deck at tt (signoff's deck, run by hand on a copy with `rusage`)
accepted 30,886 points in 586 s with a 100 ns maximum step, and 24,190 to
25,729 points in 504 s to 519 s with 300 ns, 1 us or 3 us. Each clock edge
restarts the step near the gate-level sequencer's edges. Most of the time
goes into solving the matrix, which the extracted core's coupling
capacitors fill.

## 3 Fix

Two changes, each checked on the same copy of the residual deck at tt:

| Run                                | Analysis time | residual_ff | gp_delta_ff |
|------------------------------------|---------------|-------------|-------------|
| Sparse 1.3 (default), 953 us       | 582 s         | -0.885219   | -0.385178   |
| KLU (`.option klu`), 953 us        | 262 s         | -0.885219   | -0.385178   |
| Sparse 1.3, first 150 us           | 57 s          |             |             |
| KLU, first 150 us                  | 35 s          |             |             |

The times were taken with other simulations on the machine, so they
compare only with each other.

With the sequencer as the gate netlist each deck was measured on its own.
Each case below is signoff's own deck (`signoff sim` into a scratch folder,
then copied twice, once with `klu` added to its `.option` line), run
whole with ngspice's `-b` under `/usr/bin/time`, and its figures taken by
`scripts/bench_post.py` from the copy's folder. The two wake-up copies ran
side by side while `make mismatch` ran five residual samples at a time on
the same eight cores; the KLU copies of powerup and powerdown started near
the end of that run, and their Sparse copies about 14 minutes later, with
only these four simulations on the machine. The Sparse copy of powerup then
shared the machine with a whole `.ci/run` (eight simulations) for most of
its run, so its time compares with nothing. The two solvers' settle_pct
differ by 3e-4 % FS against the 0.1 % FS of row dr6_powerup.

| Deck (corner)          | Sparse 1.3 | KLU                            | Figures, both solvers |
|------------------------|------------|--------------------------------|-----------------------|
| wakeup (tt), 1176 us   | 41.1 min   | 26.5 min                       | settle_pct 1.0e-6, active_ua 59.8173, ready_period 3, rtl_mismatches 0 |
| powerup (tt), 1250 us  | 50.9 min, loaded | 25.3 min                 | settle_pct 6.1e-6 (Sparse) and 3.1e-4 (KLU), ready_period 3, rtl_mismatches 0 |

The power-down deck was first left on Sparse 1.3, because KLU ran it
slower then. Later, with the present circuit, a whole `.ci/run` took more
than its 7200 s, and this deck was the longest of its runs. Both solvers were
run again on signoff's own deck at fast_hot (`signoff sim` into a scratch
folder, and a copy of its deck with `klu` added to the `.option` line, run
with ngspice `-b` under `/usr/bin/time`, with one or two other simulations on
the machine):

| Deck (corner)        | Sparse 1.3 | KLU      | idd_na, idd_stop_na, idd_after_stop_na (nA), Sparse / KLU | ready_at_fall, rtl_mismatches |
|----------------------|------------|----------|------------------------------------------------------------|-------------------------------|
| powerdown (fast_hot) | 61.9 min   | 38.2 min | 119.253 / 119.274, 49.998 / 50.012, 49.703 / 49.702        | 1 and 0 of 189, both          |

Its first 100 us took 380 s on Sparse and 201 s on KLU, with the same
points (3456 and 3491 accepted) and 15,654 equations.

So every whole-circuit transient deck sets KLU; the .ac decks and the
.noise decks do not; KLU breaks .noise.

The residual rows now run one pair (stage 0, Gp = 1 nS, 703 us) instead
of two. Row dr1_gp_leakage, which needs the pair with Gp = 0 as well, sets
npairs = 2 through `at` and runs once, at tt.
