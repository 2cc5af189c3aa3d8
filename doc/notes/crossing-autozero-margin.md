# Auto-Zero Phase Margin with Low Passives

## 1 Failure

`make crossings` ran bench stability at ss, 1.62 V, -40 C with res and cap
low (corner ss_passive_low of signoff/crossings/crossings.toml). The
difference amplifier's auto-zero loop kept 51.7 deg against the 55 deg of
row phase_margin, with a crossover of 294 kHz against 186 kHz at slow_cold.
Every other loop and crossing held at least 69.4 deg.

## 2 Cause

Low capacitance shrinks the Miller capacitors and low resistance raises the
bias current, so the crossover moves up, while the nulling resistors fall
and give less phase lead. In auto-zero the T-switch's on-resistance at
-40 C and the 16 pF on SUMD put one more pole near that crossover.

## 3 Attempts

The figures come from the stability and noise decks run by hand on copies
of the corner's header (the OTA or the loop changed in the copy only).

| Change                            | diff_autozero PM at ss_passive_low | noise_ff at ff_passive_high |
|-----------------------------------|------------------------------------|-----------------------------|
| none                              | 51.7 deg                           | 1.914 fF                    |
| nulling resistors 100 um (85)     | 61.9 deg                           | 1.988 fF                    |
| nulling resistors 120 um          | 74.5 deg                           | 2.114 fF                    |
| second AZ T-switch in parallel    | 71.8 deg                           | 1.931 fF                    |

Longer nulling resistors trade the margin against noise at ff with res and
cap high, where they are largest. A second T-switch in parallel halves the
switch's resistance in the auto-zero loop only and costs 1 % of noise.

## 4 Fix

The auto-zero switch has twice the T-switch's width on its OUT side. Two
tswitch cells in parallel read 69.8 deg at ss_passive_low, but left twice
the channel charge on SUMD (doc/notes/diffamp-az-injection.md), so the
switch is now one cell, tswitch_az, with a wide OUT-side gate that opens
late and a small SUMD-side gate. Bench stability reads diff_autozero at
61.2 deg at ss_passive_low and 77.0 deg at slow_cold, and bench noise
1.698 fF at fast_hot (signoff sim, schematic).

The figures of bench stability in this note were taken with its
current-injection ratio reversed, which read the reset and auto-zero
margins high; doc/notes/ota-reset-loop-margin.md has the corrected figures
and the present sizes.
