# Model: Swing Sweep Read Clipped Levels as Inside

## 1 Problem

The first swing sweep with each corner's own parameters (`make swing` on
ad238d1) found 52 usable code pairs instead of 27, with spans of the whole
8 pF sweep at CF = 0 and C0 = 6, where the sensor's converter is far out
of range.

## 2 Cause

The model now clips each OTA output at the swing that bench ota_swing
measures at its corner, 0.250188 V at fast_hot, while the sweep counted a
level as clipped only within 1 uV of the fixed 0.25 V. A converter held at
0.250188 V lay inside by that test, and OUT, fed from it, stopped at
1.3007 V, also inside.

## 3 Fix

The sweep narrows the OTA's range and the output swing to the model's own
clip levels at each corner, so a level within 1 uV of either counts as
clipped. Read again on the same logs, the sweep gives the 27 pairs of the
earlier record.
