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

## 3 Attempts

The attempts were run on copies of the project with the sizes changed in
the schematics (and the layout, where a whole-circuit deck took the core):
bench stability and bench noise through `signoff sim`, and the residual
deck with npairs = 2 for row dr1_gp_leakage at tt. "Output current" is
the replica current of the class-AB bias (MNTS and MPTS), which the output
devices copy six times. The margins are row phase_margin's worst loop (the 50 pF
strays are printed and gate nothing); dr1_gp_leakage is at tt. The first
three lines come from the stability deck alone with the changed netlist.

| Change from the first design                                   | slow_cold | ss_passive_low | Other figure |
|----------------------------------------------------------------|-----------|----------------|--------------|
| RST gates 4 (OUT side) and 2 (SUM side) times wider, AZ OUT side 3 times | 47.8 deg | - | |
| the same, Miller capacitance 35 to 50 pF                        | 57.1 deg  | -              | |
| Miller 50 pF and output current 1.2 times, switches unchanged   | 51.7 deg  | -              | |
| Miller 50 pF, output current 1.2 times, RST 4 and 2, AZ 3       | 63.05 deg | 53.45 deg      | dr1_gp_leakage -0.491 fF |
| Miller 40 pF, output current 1.3 times, nulling resistors 100 um, RST 5 and 2, AZ 3 | 66.84 deg | 57.5 deg | noise 1.877 fF at fast_hot, r4_frozen_noise 1.01 fF |
| as above, 10 pF on OUT instead of 15 pF                         | 69.11 deg | 59.64 deg      | noise 1.955 fF at fast_hot, r4_frozen_noise 1.017 fF |
| Miller 50 pF, output current 1.4 times, RST 6 and 2, AZ 4       | -         | 60.04 deg      | noise 2.101 fF at ff_passive_high |
| Miller 55 pF, output current 1.2 times, RST 6 and 2, AZ 4       | -         | 57.03 deg      | dr1_gp_leakage -0.530 fF |
| Miller 50 pF, output current 1.2 times, RST 6 and 2, AZ 4       | -         | 54.59 deg      | dr1_gp_leakage -0.447 fF |
| Miller 50 pF, output current 1.2 times, RST 6 and 3, AZ 4 (fix) | 66.58 deg | 56.94 deg      | noise 1.978 fF at ff_passive_high, dr1_gp_leakage -0.491 fF |

Three figures pull against the margin. More output current and a longer
nulling resistor raise the noise, which at ff_passive_high sits just
under its 2 fF. More Miller capacitance slows the sense loop, which lets
more of Gp's charge through while SNS settles after the excitation step
(row dr1_gp_leakage, at most 0.5 fF). Wider switches lower the pole with
little noise, and the SUM-side gate matters as much as the OUT-side one.

## 4 Fix

- Miller capacitance 50 pF (CP1 to CP10 and CN1 to CN10), from 35 pF.
- Replica current of the class-AB bias 0.6 uA (MNTS 1.2 um, MPTS
  4.8 um), so the output devices carry about 4.8 uA at tt.
- RST T-switch: OUT-side gate 6 um n and 12 um p, SUM-side gate 3 um n and
  6 um p, each in 1 um and 2 um fingers.
- Auto-zero T-switch: OUT-side gate 8 um n and 16 um p. Its SUMD-side gate
  is unchanged, so SUMD takes no more channel charge.

The drawn core grew from 120,795 um2 to 145,550 um2 and passes DRC and LVS
(`signoff run signoff/core.toml`). Bench phase_delay now loads the
auto-zero lines with tswitch_az instead of a plain T-switch.
