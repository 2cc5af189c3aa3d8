# Auto-Zero Switch Charge on the Difference Amplifier's Summing Node

## 1 Failure

With two plain tswitch cells in parallel as the auto-zero switch (the fix of
crossing-autozero-margin.md), `signoff run signoff/readout.toml` read the
residual at -8.16 to -3.72 fF over its 16 samples at tt (12 outside 5 fF)
and -10.66 to -5.95 fF at fast_hot (all 16 outside). With one tswitch, a
100-sample `make mismatch` run had read a mean of -3.41 fF, sigma 0.83 fF,
and two samples outside 5 fF.

## 2 Cause

The pair average cancels the converters' offsets, since chopping swaps the
converters, but not the difference amplifier's: the signal keeps its sign
through the crossbar. When AZ opens, the SUMD-side gate of the T-switch
leaves its channel charge on SUMD, and OUT moves by that charge over Cfb
(3 pF). Input-referred, the error is the charge over Cs * VREF / Cf
(0.3375 pF V at CF = 3), so 0.85 fC reads as -2.5 fF. In tswitch the p gate
is twice the n gate, so the holes outweigh the electrons, and the charge
grows with the supply through the gate overlap.

Bench diffamp_step (`signoff sim ... diffamp_step`, schematic) isolates the
term as offset_error_mv, at 0.1125 mV per fF of input:

| AZ switch (n/p widths in um, OUT side ; SUMD side) | slow_cold | tt        | fast_hot  |
|----------------------------------------------------|-----------|-----------|-----------|
| ideal switch                                       |           | -0.002 mV |           |
| one tswitch (1/2 ; 1/2)                            |           | -0.298 mV |           |
| two tswitch in parallel                            |           | -0.552 mV |           |
| one cell, 2/4 ; 2/4                                | +0.018 mV | -0.491 mV | -0.823 mV |
| 2/4 ; 2/3                                          |           | -0.322 mV |           |
| 2/4 ; 2/2                                          | +0.104 mV | -0.104 mV | -0.075 mV |
| 2/4 ; 2/1.5                                        | +0.156 mV | +0.006 mV | +0.128 mV |
| 2/4 ; 3/2                                          |           | +0.160 mV |           |
| 2/4 ; 3/3 (chosen)                                 | +0.174 mV | -0.071 mV | -0.028 mV |

Two attempts before this one did not help: half-size dummy gates on SUMD,
driven by the opposite phase, took only 0.5 fF of the 2.6 fF per switch,
and a separate clamp phase for the T-switch's middle node (so that the
clamp closed only after both series gates had opened) changed nothing.

## 3 Fix

The auto-zero switch is its own cell, tswitch_az: the OUT-side gate has
twice tswitch's widths, for the auto-zero loop's pole, and the SUMD-side
gate has n and p of 3 um each, so that their charges cancel. The offset
stays within 0.18 mV (1.6 fF) at the three corners. Bench stability reads
diff_autozero at 105.2, 85.0 and 115.5 deg at tt, slow_cold and fast_hot,
and 71.2 deg at ss_passive_low; bench noise reads 1.557, 1.398 and
1.702 fF (signoff sim, schematic).
