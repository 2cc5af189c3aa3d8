# Model: Block Steps Missed the Macro's Slewing

## 1 Problem

With every parameter taken from the block decks, the model's gain error
differed from the transistors' by -0.008 % at tt, -0.041 % at slow_cold and
+0.026 % at fast_hot (bench model before commit e122f64, 16 fF across
converter A's Cf). The row's limit is 0.05 %, so slow_cold had little
margin.

## 2 Cause

A transfer deck that also saved OUTA, OUTB and OUT split the macro's gain
into its blocks. The converters' own steps were 0.026 % to 0.037 % smaller
per pF than bench cv_step gives, and at tt and slow_cold the difference
amplifier's gain error was -0.003 %, where bench diffamp_step read -0.039 %
and -0.077 %.

Both come from slewing. After the excitation step SUM rises by
Cx VREF / (Cf + Cx + Cp), 0.17 V at Cx = 9 pF, and comes back only as the
OTA's output slews, for 10 us to 18 us. The sensor's Gp of 1 nS takes about
1 fC from the island meanwhile, and the loss grows with Cx squared. Bench
cv_step has no Gp, and the model held SUM at its settled level. The
difference amplifier's inputs are converter outputs that slew for 5 us to
15 us, while diffamp_step stepped them in 1 us. The faster input made the
amplifier read more gain error at slow_cold as the ramp was shortened:

| Input ramp | diffamp_step gain error at slow_cold |
|------------|--------------------------------------|
| 1 us       | -0.077 %                             |
| 8 us       | -0.031 %                             |
| 15 us      | -0.019 %                             |

At fast_hot the amplifier's gain error is its finite gain (82 dB) in both
the block and the macro, -0.036 % and -0.039 %, and the ramp does not
change it.

## 3 Fix

The converter model takes Vsum from the island's charge and the output as
it stands, so Gp acts on the summing node while the output slews, and the
leakage integral is updated every 250 ns. Bench diffamp_step ramps its
inputs over 8 us, about as long as a converter's output takes to slew
0.34 V. Bench model's gain error against the transistors then reads as
given in row model_gain of doc/datasheet.md.
