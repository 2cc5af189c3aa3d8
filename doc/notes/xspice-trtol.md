# Gate-Level Decks Ran at trtol = 1

## 1 Failure

CI's run of commit 586732e did not end within its 7200 s: the `spec` check
of signoff/readout.toml took 5892 s, and the planted faults, which take
about 22 min after it, were still running (doc/notes/ci-time-long-runs.md).
Nine of its runs are the gate-level decks (wake-up at five supply and
corner cases, power-up at three corners, power-down at fast_hot), about
40 min each with the machine full, on eight cores.

## 2 Cause

Each gate-level deck holds XSPICE A devices: the RTL sequencer that runs
beside the gates for the RTL comparison, and in the wake-up and power-up
decks the ADC's VALID delay of bench/environment.spice. With any A device
in the circuit, ngspice lowers trtol from its default 7 to 1 for the whole
circuit (its log prints "Reducing trtol to 1 for xspice 'A' devices"), so
the truncation-error step control takes steps several times shorter than
in a deck without A devices. The control variable `xtrtol` sets the value
that it uses instead.

A copy of signoff's wake-up deck at tt, first 120 us, with `xtrtol=7` and
`rusage all`:
12,484 equations, 2,248 BSIM4 devices (1,491 of them in the sequencer's kit
cells), and 132 s of its 175 s spent loading the devices, about 9 ms per
Newton iteration. The time goes with the number of iterations, so with the
number of time points. Two thirds of the points of the whole run (with
`xtrtol=7`) lie
within 1/32 of a CLK period of a CLK edge.

## 3 Fix

The three gate-level decks set `xtrtol=7` in their `.control` block, the
trtol that every deck without A devices runs at. Each case below is
signoff's deck from the run folder of the `.ci/run` of commit 681c172,
copied into a scratch folder, and the copy with `set xtrtol=7` added before
`run`, both run with ngspice `-b` with signoff's .spiceinit; figures from
`scripts/bench_post.py` on the copy's folder, and from the deck's own
measures.

| Deck (corner)        | Time, trtol 1 / 7 | Points, trtol 1 / 7 | Figures, trtol 1 / 7 |
|----------------------|-------------------|---------------------|----------------------|
| wakeup (tt)          | 3031 s / 1782 s   | 55,804 / 34,441     | period3_v 1.12457 / 1.12456 V, settle_pct 0.0021 / 0.00006 % FS, active_ua 63.2233 / 63.2234, vddd_ua 0.10882 / 0.10864, bias_min 1.79824 / 1.79872 V, ready_period 3 / 3, rtl_mismatches 0 of 297 / 0 of 297 |
| powerup (tt)         | 3115 s / 1861 s   | 58,106 / 36,129     | period3_v 1.12457 / 1.12456 V, settle_pct 0.0021 / 0.00013 % FS, porb_release_v 1.4492 / 1.4499 V, bias_on_us 105.47 / 105.47, ready_period 3 / 3, rtl_mismatches 0 of 298 / 0 of 298 |
| powerdown (fast_hot) | 2745 s / 1609 s   | 38,271 / 22,008     | idd_na 119.274 / 119.636, idd_stop_na 50.012 / 50.007, idd_after_stop_na 49.702 / 49.702, ready_at_fall 1 / 1, rtl_mismatches 0 of 189 / 0 of 189 |

The two wake-up copies ran side by side with up to three other simulations
(short copies for the profile, and the bypass copy below) on the eight
cores; the four power-up and power-down copies ran side by
side, with nothing else but a 90 s test run on four cores. The copies at
trtol 1 repeat the figures of the CI run's own folders.

The settle figures move by up to 0.002 % FS against the 0.1 % FS of rows
wakeup and dr6_powerup; the power-down current moves by 0.36 nA, all on
VDDD (the charge of the sequencer's edges), against the 500 nA of row
powerdown_current.

Device bypass (`.option bypass=1`) was tried on the wake-up copy with
`xtrtol=7` as well: 1404 s, but settle_pct 0.0108 % FS, period3_v moved by
80 uV and settled_v by 130 uV, so it is not used.

The other whole-circuit decks (transfer, stray, residual, the model's
transistor transfer) also hold A devices, the sequencer in d_cosim and the
ADC's VALID delay, and still run at trtol = 1: theirs are the charge
figures that reltol = 1e-4 was set for (doc/notes/bench-reltol.md), and row
dr1_gp_leakage of the residual deck reads -0.491 fF against its -0.5 fF.
