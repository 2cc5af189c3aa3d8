# Fine Transfer on the Model

`make transfer-fine` runs the transfer of every code pair that the swing
sweep found usable (doc/swing.md) on the real-number model, at the three
corners, with Cx from the code's nominal Cref to Cref + 4 pF in 0.1 pF
steps and one chop pair at each step. The model's capacitors and supplies
at each corner are those of the swing sweep (kit area rule at the corner's
MIM corner), the OTA keeps the model's defaults, and noise is off.
`scripts/model_records.py transfer` takes the pair average at each step,
the gain error of the endpoint line against (Cs/Cfb)*(VREF/Cf) with the
kit's values at the corner, and the INL as the largest distance from that
line in percent of its span.

## 1 Result

The table gives the worst figure of each corner over the usable codes, in
the run "make transfer-fine on fe9101f".
doc/transfer_fine.csv holds every code at every corner.

<!-- record: begin -->
| Corner    | Codes | Worst gain error (%)      | Worst INL (% FS)            |
|-----------|-------|---------------------------|-----------------------------|
| tt | 27 | -0.0043 (CF = 3, C0 = 24) | 4.12e-05 (CF = 2, C0 = 1) |
| slow_cold | 27 | -0.0041 (CF = 3, C0 = 24) | 3.64e-05 (CF = 2, C0 = 1) |
| fast_hot | 27 | -0.0044 (CF = 3, C0 = 24) | 4.71e-05 (CF = 2, C0 = 1) |
<!-- record: end -->

The model's gain error is the finite OTA gain of its defaults (106.1 dB)
acting through each converter's feedback factor, and its INL is the small
change of that factor with Cx. The transistors read -0.12 % to -0.20 %
and at most 0.0031 % FS at CF = 3, C0 = 20 in run CI 93d5ad4, so the model
with default OTA figures does not predict the transistors' gain error. The
edge points that doc/swing.md runs on transistors compare both at the same
codes.
