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

None yet. The supply sensitivity belongs to the bias cell, and a later
release of the power-on reset would also shorten the case. The row is listed
in signoff/pending with this figure.
