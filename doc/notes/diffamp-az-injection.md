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
through the crossbar. Charge left on SUMD when AZ opens moves OUT by that
charge over Cfb (3 pF). Input-referred, the error is the charge over
Cs * VREF / Cf (0.3375 pF V at CF = 3), so 0.85 fC reads as -2.5 fF.

Bench diffamp_step isolates the term as offset_error_mv, at 0.1125 mV per
fF of input (`signoff sim`, schematic; the crossing corners through
signoff/crossings/crossings.toml). Widths are n/p in um, OUT-side gate ;
SUMD-side gate; "dummy" is a gate of the given widths with both ends on
SUMD, driven by the opposite phase.

| AZ switch                              | ff_hot_low | slow_cold | tt        | fast_hot  |
|----------------------------------------|------------|-----------|-----------|-----------|
| ideal switch                           |            |           | -0.002 mV |           |
| one tswitch (1/2 ; 1/2)                |            |           | -0.298 mV |           |
| two tswitch in parallel                |            |           | -0.552 mV |           |
| 2/4 ; 2/4, one phase                   |            | +0.018 mV | -0.491 mV | -0.823 mV |
| 2/4 ; 2/2, one phase                   |            | +0.104 mV | -0.104 mV | -0.075 mV |
| 2/4 ; 3/3, one phase                   | -0.838 mV  | +0.174 mV | -0.071 mV | -0.028 mV |
| 2/4 ; 3/3, one phase, dummy 1.5/1.5    | -0.756 mV  |           |           |           |
| 2/4 ; 3/3, one phase, dummy 3/3        | -0.723 mV  |           |           |           |
| 4/8 ; 1/1, one phase                   | -0.230 mV  |           |           |           |
| 2/4 ; 3/3, OUT side late               | -0.205 mV  | +0.275 mV | +0.263 mV | +0.463 mV |
| 2/4 ; 2/2, OUT side late               | -0.061 mV  | +0.181 mV | +0.183 mV | +0.349 mV |
| 2/4 ; 2/2.5, OUT side late             | -0.254 mV  | +0.156 mV | +0.081 mV | +0.160 mV |
| 2/4 ; 1.5/1.8, OUT side late (chosen)  | -0.112 mV  | +0.116 mV | +0.085 mV | +0.181 mV |

Balancing the SUMD-side gate's n and p widths (2/4 ; 3/3) held the three
lock corners within 0.18 mV, and the residual rows then passed (`make
mismatch` on daabe8b: mean -0.88 fF, worst -2.58 fF). But `make crossings`
read -0.838 mV (-7.4 fF) at ff_hot_low (ff, 1.62 V, 85 C). Dummies on SUMD
took only a tenth of it, and the term fell with the SUMD-side gate's width
far more than with its own charge: most of it was the OUT-side gate's
channel charge, dumped on the middle node and carried to SUMD through the
SUMD-side gate, which was still on. Both gates and the middle clamp
switched on the same phase. The n charge also grows with VDDA while the
p charge (gate at 0 V, source at VREF) does not, so a balance set at one
supply drifts at another.

Two earlier attempts did not help: half-size dummy gates on SUMD took
0.5 fF of the 2.6 fF per switch, and giving the middle clamp alone the off
phase changed nothing.

## 3 Fix

The auto-zero switch is its own cell, tswitch_az. Its SUMD-side gate opens
on AZON; its OUT-side gate and middle clamp switch on AZOFF, one
break-before-make gap later, so SUMD is isolated before the OUT-side
charge moves. The OUT-side gate kept twice tswitch's widths, for the
auto-zero loop's pole; the SUMD-side gate is small (1.5/1.8 um), since SUMD
takes its charge, with p/n set so the charges cancel across the corners.
The term stays within -0.112 to +0.181 mV (-1.0 to +1.6 fF) at the four
corners above.
Bench stability reads diff_autozero at 61.2 deg at ss_passive_low and
77.0 deg at slow_cold (the SUMD-side gate's resistance costs 10 deg at
ss_passive_low against 2/4 ; 3/3), and bench noise reads 1.698 fF at
fast_hot (`signoff sim`, schematic).

The figures of bench stability in this note were taken with its
current-injection ratio reversed, which read the reset and auto-zero
margins high; doc/notes/ota-reset-loop-margin.md has the corrected figures
and the present sizes.
