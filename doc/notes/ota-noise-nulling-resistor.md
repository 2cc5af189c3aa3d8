# OTA auto-zero noise raised by a smaller nulling resistor

The nulling resistors add their thermal noise at OUT above the crossover,
and RZN alone was about 10 % of the auto-zero noise power. RZP and RZN were
shortened from L = 45 um (about 14.5 kohm) to L = 22 um (about 7 kohm). Bench
noise at tt got worse, autozero_ff rising from 1.83 fF to 2.36 fF, and bench
stability at tt gave 55 degrees in diff_autozero against 79 degrees before.
The peaking of the loop near the crossover outweighed the lower resistor
noise.

Sweeps of L at 40 pF and at 35 pF of Miller capacitance put the lowest
auto-zero noise between L = 60 um and 75 um. RZP and RZN are now W = 1 um,
L = 85 um (about 28 kohm at tt), a little above that minimum, so that the
follower into 40 pF keeps more than 60 degrees (bench ota_ac, 63.5 degrees at
fast_hot). This costs 0.03 fF of noise_ff at fast_hot. The lowest phase margin
in bench stability is 71 degrees (diff_autozero, slow_cold).

The figures of bench stability in this note were taken with its
current-injection ratio reversed, which read the reset and auto-zero
margins high; doc/notes/ota-reset-loop-margin.md has the corrected figures
and the present sizes.
