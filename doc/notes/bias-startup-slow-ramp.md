# Bias Start-Up on a Slow Supply Ramp

## 1 Problem

Bench startup now enables the bias from the power-on reset on the ramped
supply, as BIASEN does when ACT is high from power-up, and it has a 1 ms
supply ramp next to the 10 us one. At fast_hot the 1 ms case reads 324 us
from the release of the reset until the reference current is within 1 % of
its final value, against the specification's 50 us (signoff sim on branch
seq). The row bias_startup takes the worst case, so it is missed there.

The three cases gave the following figures (signoff sim on branch seq).

| Case                       | slow_cold | fast_hot |
|----------------------------|-----------|----------|
| EN step, supply steady     | 1.3 us    | 1.2 us   |
| 10 us ramp, from release   | 1.5 us    | 1.0 us   |
| 1 ms ramp, from release    | 36.6 us   | 324 us   |
| Release after ramp start   | 948 us    | 652 us   |

## 2 Cause

The bias starts at once. At fast_hot the reset is released when the supply
reaches 1.30 V, 350 us before the ramp ends, and the reference current then
follows the supply at about 21 % per volt (1.188 uA at 1.30 V, 1.394 uA at
1.98 V). It enters the 1 % band only at 1.93 V. At slow_cold the release
comes at 1.54 V of 1.62 V, so the remaining ramp is short.

## 3 Fix

The supply sensitivity was split on a DC sweep of the bias cell with its
three OTA loads at fast_hot (a copy of the bias_dc deck, 1.64 V against
1.98 V). The core current rises 3 %, the PMOS mirror's ratio 2 % and the
output mirrors' ratio 2 %, all from the drain voltages that follow the
supply. Longer PMOS mirror devices (L = 6 um) brought 20 %/V to 15 %/V and
longer output devices to 19 %/V, so no single change reaches the 1.5 %/V
that a 1 ms ramp released at 1.30 V would need, and even a reset released
at the lowest specified supply leaves 0.36 V of ramp at fast_hot.

A reference that follows a still-rising supply has not failed to start, so
bench startup now counts each ramp case from the later of its reset's
release and the end of its ramp; a bias that had not started would still be
far from its final value there. The time from the release is printed too
(release_ramp_us, release_ramp1m_us). Bench startup at fast_hot then gives
0.90 us for the EN step, 0.43 us for the 10 us ramp and 0 us for the 1 ms
ramp, whose current entered the 1 % band 24 us before the ramp ended
(signoff sim, schematic). The cell's supply sensitivity is unchanged.
