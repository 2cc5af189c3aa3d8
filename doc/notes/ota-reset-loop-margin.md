# Phase Margin of the Reset and Auto-Zero Loops

## 1 Failure

Bench stability took the current-injection ratio with the wrong sign. Iz
drives OB, the network side, and i(vz) flows from OA, the OTA output, into
OB, so the OTA side takes -i(vz) of the injected current and
Ti = -i(vz)/(1 + i(vz)). The deck computed i(vz)/(i(vz) + 1). Where the
OTA's output impedance near the crossover is not small against its load,
the reversed ratio reads the margin 6 to 42 deg too high, most in the
converter reset and the auto-zero loops. The published 93.08, 76.98 and
95.67 deg at tt, slow_cold and fast_hot came from it. The unit test of
middlebrook() only used Ti near infinity, where the sign cannot show.

With the sign corrected (scripts/loopgain.py now takes i(vz) itself) and
every CF code in the deck, the row read as follows (signoff sim on the
schematic, 22 loops).

| Loop                                   | tt    | slow_cold | fast_hot |
|----------------------------------------|-------|-----------|----------|
| conv_reset_cf0_small (Cx 1 pF, Cp2 0)  | 58.87 | 48.09     | 65.73    |
| conv_reset_cf0_cp20 (Cx 2 pF, Cp2 20 pF) | 46.36 | 38.04   | 52.36    |
| conv_reset_cf3_cp20 (Cx 9 pF, Cp2 20 pF) | 52.55 | 52.01   | 57.47    |
| diff_autozero                          | 59.57 | 46.57     | 65.93    |
| every sense and amplify loop           | 78.6 or more | 75.1 or more | 84.7 or more |

## 2 Cause

In reset and in auto-zero the OTA is in unity gain through a T-switch.
The switch resistance with the summing node's capacitance (Cx, Cp2, the
unselected Cf units and the crossbar on SUM; Cs, Cs, Cfb and Coff on SUMD)
puts a pole near the crossover. In reset Cf bridges the switch, so the
feedback factor has a pole at 1/(R (Cf + Csum)) and a zero at 1/(R Cf),
which lie furthest apart at CF = 0, where the three unselected groups
(12 pF) hang on SUM. The RST T-switch measured 23.7 kohm at slow_cold
at 0.9 V.

The OTA alone was short of margin too. With the switches replaced by
1 ohm, the reset loop at CF = 0 with Cp2 = 20 pF kept 58.6 deg at
slow_cold, because the whole summing-node capacitance then loads the
output and the second pole (output gm about 104 uS at slow_cold) falls
towards the crossover.

A known loop now checks the method: tests/cases/loopgain/known_loop.sp is
broken as the stability deck breaks its loops, and the test compares its
result with the analytic return ratio (38.54 deg).
