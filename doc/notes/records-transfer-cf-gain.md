# Transfer Row Missed at CF = 2 by the Expected Gain

## 1 Failure

The transfer bench at fast_hot with CF = 2, C0 = 1 and Cx0 = 0.25 pF (an
edge point of the swing sweep, doc/swing.md) printed a gain error of
33.07 % and row transfer missed, while its INL read 0.00055 % FS.

## 2 Cause

bench_post takes the expected gain (Cs/Cfb)*(VREF/Cf) from
`design_values(corner)`, whose Cf code defaults to 3, the code of every
row of the specification. The deck ran Cf = 12 pF, so the measured gain
was 16/12 of the expected one. The levels themselves were right: OUT went
from 0.6805 V to 1.3650 V for 4 pF.

## 3 Fix

None to bench_post, since every row runs at CF = 3. The edge point's gain
error was taken by `scripts/model_records.py compare`, which computes the
expected gain for the code that ran (-0.194 %). A deck run at another CF
must have its gain error taken the same way.
