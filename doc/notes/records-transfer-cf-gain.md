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

bench_post now reads CF and C0 from the run deck's .param lines, the last
assignment of each bit winning as in ngspice (signoff repeats the `--at`
values after the deck's own), and takes Cf and Cref for those codes. A
missing or non-binary bit stops it. Read again on the waveforms of the
same run, it prints a gain error of -0.1947 % (expected 0.17145 V/pF), as
`scripts/model_records.py compare` gave. Its figures on all 19 transfer,
stray, residual, wake-up and power-up folders of run CI c851753 that were
re-read are unchanged, since every row runs at CF = 3 and C0 = 20.
