# CI Over Its 7200 s: Long Runs Started Late

## 1 Failure

CI's own run of commit ad364d4 did not end within the 7200 s that it
allows: the `spec` check of signoff/readout.toml took 6708 s, and the
planted faults, which run after it, were still running. CI's run of
commit 04ada3f had ended in 6883 s.

## 2 Cause

signoff starts the runs of every row in the order of the rows, the locked
rows first, on one simulation a core. The run folders of an unfinished
`.ci/run` on this machine (eight cores) showed when each run started:

| Runs                                   | Started after | Length, eight runs on the machine |
|----------------------------------------|---------------|-----------------------------------|
| transfer, stray, noise, residual at tt | 0 to 9 min    | 2 to 6.5 min each                 |
| wakeup at three corners                | 8 min         | 39 to 43 min                      |
| powerdown at fast_hot                  | 9.5 min       | not done after 65 min             |
| residual at slow_cold and fast_hot     | 13 to 35 min  | 1.9 to 3.7 min each               |
| powerup at three corners               | 36 to 38 min  | not done after 36 min             |
| wakeup at the two VDDD crossings       | 48 min        | not done after 26 min             |

The power-down deck, on Sparse 1.3, was the longest run: alone on the
machine but for one or two other simulations it took 61.9 min
(`signoff sim` at fast_hot). The gate-level wake-up and power-up decks,
about 40 min each with the machine full, came last in the list, after the
48 residual samples.

## 3 Fix

- The power-down deck sets KLU, which now runs it in 38.2 min with the same
  figures (doc/notes/bench-klu.md).
- In signoff/readout.toml the rows with the longest runs (the wake-up deck
  at the VDDD crossings, the power-up deck and the transfer deck at the
  crossings) come first, so that they start with the locked rows' long
  runs and the residual samples fill the cores around them.

- `make test` spreads the tests over the cores with pytest-xdist, which
  `.ci/run` installs: `make test` took 57 s for the 250 tests on this
  machine with nothing else running, against 205 s one after another in
  the `.ci/run` below.

No row, limit, sample count or stimulus changed.

## 4 Result

The whole `.ci/run` of commit 681c172 (the first two changes), on a clean
clone with an empty HOME on this machine, ended with exit 0 in 6993 s:
build 71 s, tests 205 s, signoff core about 25 s, the `spec` check of
readout 5358 s, and the planted faults 1338 s.
The faults share the cores four ways, so the model's rerun for fault
model_cfb_off runs its three corners on two cores, in two rounds of about
11 min. The last run to end in `spec` was the power-up deck at fast_hot,
the ninth run of about 40 min, which started once the first of the other
eight had ended. This is still close to the 7200 s; shorter gate-level
decks or a shorter model rerun would leave more room.

## 5 Second failure

CI's own run of commit 586732e (the three changes above) again did not
end within 7200 s: build 70 s, tests 48 s, and the `spec` check of
readout 5892 s, after which the planted faults (about 22 min on this
machine) were cut off. Its eight cores ran the nine gate-level runs, about
40 min each, in two rounds, and these runs were most of the work of the
check. The gate-level decks had run at trtol = 1, which the XSPICE devices
of their RTL comparison forced on the whole circuit; they now keep the
default trtol of 7 and run 1.7 times faster with the same figures
(doc/notes/xspice-trtol.md).

The whole `.ci/run` of commit f41f229 (trtol 7 in the gate-level decks),
on a clean clone with an empty HOME on this machine: install 15 s, build
91 s, tests 63 s, signoff core about 25 s, the `spec` check of readout
4944 s (5358 s for 681c172), SIGNOFF PASS for both configurations. With
eight runs on the machine the gate-level decks took about 31 min each,
and the whole-circuit decks ran slower than alone, so the check ended at
the eight cores' total of work. With CI 10 % slower than this machine, as
in the `spec` check of 586732e against 681c172, that is still about
7100 s in all, with the planted faults.

## 6 The model's transistor run in the planted faults

The faults took 1338 s of the run of 681c172, nearly all of it fault
model_cfb_off: it plants an error in the model, so the model bench runs
again at three corners, on two cores, and each run spends 8 to 13 min on
the transistors' transfer deck, which the planted fault does not touch.
scripts/model.py now keeps each transistor run's transfer.dat in
build/model_cache under a SHA-256 digest of everything that run reads (the
deck, the corner's header, the netlist, the sequencer's d_cosim library,
ngspice's version and its init file, with the project's and the run's own
folders taken out; the kit's model files by their paths in the header, not
their contents), and a run whose digest is already there takes the
stored file, after checking its own digest, instead of running the deck.
In a clean clone the `spec` check finds nothing stored and runs every
deck; the planted faults, which copy the project with its build folder
after that check, find the transistor runs of their corner there.

Checked on the clean clone of f41f229 after its `.ci/run`, with this
scripts/model.py copied in: the model bench run by hand at tt, slow_cold
and fast_hot (signoff's header and netlist of that run, its .spiceinit)
printed the same figures as the `spec` check (gain_delta_pct -0.0133563,
-0.0393239, -0.000508526) and stored three transfer runs. Then
`signoff run signoff/readout.toml --only faults`: fault model_cfb_off took
its three transistor runs from build/model_cache (transistor_gain_error_pct
-0.185159, -0.16349, -0.226166, as in the clean run), read gain_delta_pct
-0.410961 to -0.436911 against 0.05, and its three model runs took 2.6 to
2.8 min each. That run was stopped there: with `--only`, signoff first
reruns the clean project's rows for the faults, which the whole run takes
from its `spec` check, so its total time says nothing. No whole `.ci/run`
has run with this change.
