# Fine Transfer on the Model

`make transfer-fine` runs the transfer of every code pair that the swing
sweep found usable (doc/swing.md) on the real-number model, at the three
corners, with Cx from the code's nominal Cref to Cref + 4 pF in 0.1 pF
steps and one chop pair at each step. The model takes the supply of each
corner and the parameters that bench model_blocks gave there in the same
run, listed below, and noise is off. `scripts/model_records.py transfer`
takes the pair average at each step, the gain error of the endpoint line
against (Cs/Cfb)*(VREF/Cf) with the kit's values at the corner, and the
INL as the largest distance from that line in percent of its span.

<!-- parameters: begin -->
| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| OTA gain, lowest over the swing (dB) | 104.30 | 104.45 | 82.43 |
| OTA unity-gain frequency, 40 pF (MHz) | 0.3541 | 0.3614 | 0.3759 |
| OTA slew rate (V/us) | 0.0519 | 0.0416 | 0.0664 |
| OTA offset (mV) | 0.0198 | 0.0015 | 0.1450 |
| OTA swing, low (V) | 0.2500 | 0.2500 | 0.2502 |
| OTA swing, high (V) | 1.3700 | 1.3700 | 1.3701 |
| Cf per code step, kit (pF) | 3.99976 | 4.53584 | 3.49954 |
| Cf per code step with the sensor (pF) | 4.00361 | 4.53969 | 3.50347 |
| Cf per code step with the reference (pF) | 4.00439 | 4.54043 | 3.50414 |
| RST charge with the sensor (fC) | -0.5957 | -0.8044 | -0.4121 |
| RST charge with the reference (fC) | -0.5718 | -0.7882 | -0.3869 |
| Cref unit, kit (pF) | 0.24998 | 0.28349 | 0.21872 |
| Cs, effective (pF) | 5.99893 | 6.80186 | 5.24955 |
| Cfb, kit (pF) | 2.99982 | 3.40188 | 2.62466 |
| Coff, kit (pF) | 0.74995 | 0.85047 | 0.65616 |
| Output offset after the auto-zero (mV) | 0.0685 | 0.1082 | 0.0885 |
| Sensor island stray (pF) | 0.3262 | 0.3197 | 0.2982 |
| Reference island stray (pF) | 0.3300 | 0.3198 | 0.3167 |
| SUMD stray (pF) | 0.2790 | 0.2790 | 0.2703 |
| Noise per pair-averaged sample (fF rms) | 1.555 | 1.395 | 1.698 |
<!-- parameters: end -->

## 1 Result

The table gives the worst figure of each corner over the usable codes, in
the run "make transfer-fine on 0080d2e". doc/transfer_fine.csv holds every code at every corner.

<!-- record: begin -->
| Corner    | Codes | Worst gain error (%)      | Worst INL (% FS)            |
|-----------|-------|---------------------------|-----------------------------|
| tt | 27 | -0.1311 (CF = 3, C0 = 24) | 1.77e-03 (CF = 2, C0 = 1) |
| slow_cold | 27 | -0.1365 (CF = 3, C0 = 24) | 1.91e-03 (CF = 2, C0 = 1) |
| fast_hot | 27 | -0.1918 (CF = 3, C0 = 24) | 2.27e-03 (CF = 2, C0 = 1) |
<!-- record: end -->

The model's gain error now carries the transistors' errors, which come
from the converters' and the amplifier's steps at the block benches and
from the sensor's Gp while the converter slews. At CF = 3 and C0 = 20 the
transistors read -0.12 % to -0.20 % in bench transfer (run CI c851753),
and bench model holds the model within 0.040 % of them at each corner,
0.013 % at tt (row model_gain, run CI 04ada3f). The INL, at most
0.0023 % FS, comes mostly from Gp, whose charge grows with the square of
Cx. The earlier record (make
transfer-fine on fe9101f), with the kit's capacitors and the typical OTA's
figures at every corner, read -0.004 % and 4.7e-05 % FS, the finite OTA
gain alone.
