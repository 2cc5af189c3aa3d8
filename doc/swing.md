# Swing Sweep over the Codes

`make swing` runs every code pair (CF 0 to 3, C0 0 to 31) on the
real-number model at the three corners and finds the sensor range that
each pair can hold. A pair holds a value of Cx when both converter outputs
lie inside the OTA's range and OUT lies inside the output swing, each from
0.25 V to 1.37 V. The model clips every OTA output at the swing that bench
ota_swing measured at its corner, which is that range within 0.2 mV, so a
level within 1 uV of either end counts as clipped.

## 1 Sweep

Each corner runs bench/logic/model_sweep_tb.sv in Icarus with the supply of
the corner and the parameters that bench model_blocks gave there in the
same `make swing` (`signoff sim signoff/readout.toml model_blocks`,
schematic with both converters as the extracted core). The table below
lists them. The kit's values come from the netlists and the area rule at
the corner's MIM corner, and the effective Cf and Cs carry the step errors
of benches cv_step and diffamp_step (README section 4). Noise is off.

<!-- parameters: begin -->
| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| OTA gain, lowest over the swing (dB) | 104.46 | 104.02 | 89.37 |
| OTA unity-gain frequency, 40 pF (MHz) | 0.3207 | 0.3353 | 0.3237 |
| OTA slew rate (V/us) | 0.0361 | 0.0290 | 0.0463 |
| OTA offset (mV) | 0.0184 | 0.0010 | 0.0860 |
| OTA swing, low (V) | 0.2500 | 0.2500 | 0.2501 |
| OTA swing, high (V) | 1.3700 | 1.3700 | 1.3701 |
| Cf per code step, kit (pF) | 3.99976 | 4.53584 | 3.49954 |
| Cf per code step with the sensor (pF) | 4.00371 | 4.53983 | 3.50342 |
| Cf per code step with the reference (pF) | 4.00435 | 4.54033 | 3.50414 |
| RST charge with the sensor (fC) | -0.6903 | -1.5000 | -0.2088 |
| RST charge with the reference (fC) | -0.6551 | -1.4674 | -0.1570 |
| Cref unit, kit (pF) | 0.24998 | 0.28349 | 0.21872 |
| Cs, effective (pF) | 5.99834 | 6.80093 | 5.24891 |
| Cfb, kit (pF) | 2.99982 | 3.40188 | 2.62466 |
| Coff, kit (pF) | 0.74995 | 0.85047 | 0.65616 |
| Output offset after the auto-zero (mV) | 0.1331 | 0.1329 | 0.1893 |
| Sensor island stray (pF) | 0.3262 | 0.3197 | 0.3122 |
| Reference island stray (pF) | 0.3300 | 0.3379 | 0.3167 |
| SUMD stray (pF) | 0.2790 | 0.2824 | 0.2756 |
| Noise per pair-averaged sample (fF rms) | 1.524 | 1.326 | 1.701 |
<!-- parameters: end -->

For every pair, Cx steps from the code's nominal Cref (0.25 pF * C0) to
Cref + 8 pF in 0.25 pF steps, one interface period each after READY, with
the value changed while RST is closed. The sensor stays at its own value
while the on-chip capacitors move with the corner, so at fast_hot a sensor
at the nominal Cref already reads above zero. The span of a pair at a
corner is the largest step above Cref up to which every level holds, and
its span is the smallest over the three corners. A pair is usable when its
span is 4 pF or more.

## 2 Usable codes

The table lists, for each range of C0, the CF codes usable for
Cx = Cref to Cref + 4 pF and the span above Cref that fits for every CF
("-" where Cx = Cref itself does not fit). It was written by
`scripts/model_records.py swing` in the run "make swing on a2c4302".
doc/swing.csv holds every pair with its span at each corner and
its extreme levels over the 4 pF range.

<!-- usable cf: begin -->
| C0 codes | Cref (pF)    | Usable CF | Span CF = 0 | Span CF = 1 | Span CF = 2 | Span CF = 3 |
|----------|--------------|-----------|-------------|-------------|-------------|-------------|
| 0 to 1 | 0.00 to 0.25 | 2, 3 | 1.25 | 2.50 | 4.00 | 5.25 |
| 2 to 8 | 0.50 to 2.00 | 3 | 0.50 to 1.25 | 2.25 to 2.50 | 3.75 | 5.00 to 5.25 |
| 9 to 16 | 2.25 to 4.00 | 3 | - | 1.00 to 2.25 | 3.50 to 3.75 | 4.75 to 5.00 |
| 17 to 24 | 4.25 to 6.00 | 3 | - | - | 1.50 to 3.25 | 4.00 to 4.75 |
| 25 | 6.25 | none | - | - | 1.25 | 3.75 |
| 26 to 31 | 6.50 to 7.75 | none | - | - | - | 2.25 to 3.50 |
<!-- usable cf: end -->

27 of the 128 pairs are usable: CF = 3 with C0 up to 24 (6 pF) and CF = 2
with C0 of 0 or 1. Every limit of a usable pair is set at fast_hot, where
the MIM capacitors are 12.5 % low and the gain is 14 % high. Two kinds of
edge appear:

- CF = 3 stops at C0 = 24 on the sensor converter, which reaches 0.2580 V
  at Cx = 10 pF and clips at 10.25 pF.
- CF = 2 stops at C0 = 1 on OUT, which reaches 1.3652 V at Cx = 4.25 pF.
  With C0 = 2 the 4 pF range would need 1.3701 V.

The usable codes and every span equal those of the records of 0080d2e,
before the OTA and switch changes of 04ada3f, and of fe9101f, in which
the model took the kit's capacitors and the typical OTA's figures at
every corner. The edge points on transistors (section 4) and the fine
transfer were not run again on 04ada3f. The converters' and the
amplifier's errors move the levels by about 1 mV, less than a 0.25 pF
step of Cx.

CF = 0 and 1 hold less than 4 pF at every C0, because OUT leaves the swing
first. From C0 = 25 no CF holds 4 pF.

## 3 Against the pin rule

The element part of the pin rule (VREF*Cx/Cf <= 0.55 V and
VREF*Cref/Cf <= 0.44 V with nominal MIM values) admits 42 pairs for the
4 pF range. 16 of them (CF = 1 with C0 up to 3, CF = 2 with C0 from 2 to
13) leave OUT's swing at fast_hot, which the rule's second part excludes.
The sweep admits one pair that the element part refuses: CF = 3 with
C0 = 24, where VREF*Cx/Cf = 0.5625 V for Cx = 10 pF but the converter
stays 8 mV inside the OTA's measured range at fast_hot.

## 4 Edge points on transistors

Both edges were run once on transistors at fast_hot with bench transfer
(schematic with both converters as the extracted core, sequencer RTL in
d_cosim), with the codes and Cx0 given by `--at`. run.sp carries the
`--at` values after the deck's own `.param` lines, so they apply; the
deck's echo of "cx0_pf = 5" is fixed text. The runs that signoff added
with VDDD at 1.62 V and 1.98 V were stopped (note
notes/records-sim-variants.md). The model's levels come from the fine
transfer record (doc/transfer_fine.md) at the same corner and Cx.

The table below gives both points at fast_hot. The levels and the
differences were printed by `scripts/model_records.py compare` from the
fine transfer's log and the transistor run's post.log. The transistors'
INL is the bench's own figure. Their gain error at CF = 2 is taken
against (Cs/Cfb)*(VREF/Cf) for CF = 2. When the run was made, bench_post
took the expected gain of CF = 3 and printed 33.07 %. It now reads the
codes from the run deck, and read again on the same run's waveforms it
prints -0.1947 % (doc/notes/records-transfer-cf-gain.md).

| Point                               | Figure                 | Model     | Transistors | Difference |
|-------------------------------------|------------------------|-----------|-------------|------------|
| CF = 3, C0 = 24, Cx = 6 to 10 pF    | OUT at Cx = 10 pF      | 1.28586 V | 1.28474 V   | +1.12 mV   |
|                                     | gain error             | -0.0044 % | -0.204 %    |            |
|                                     | INL                    | 0.00004 % FS | 0.0033 % FS |          |
|                                     | largest difference     |           |             | 0.218 % FS |
| CF = 2, C0 = 1, Cx = 0.25 to 4.25 pF | OUT at Cx = 4.25 pF   | 1.36614 V | 1.36497 V   | +1.17 mV   |
|                                     | gain error             | -0.0043 % | -0.194 %    |            |
|                                     | INL                    | 0.00005 % FS | 0.00055 % FS |         |
|                                     | largest difference     |           |             | 0.171 % FS |

Both edge points hold on transistors. With the sensor converter at
0.257 V (the model's level at Cx = 10 pF; the deck does not print the
converter outputs), the transistors keep the gain error and INL of
C0 = 20 (-0.200 % and 0.0031 % FS at fast_hot in run CI 93d5ad4), and
with OUT at 1.365 V the INL stays at 0.00055 % FS. The model and the transistors
differed by a gain term of about 0.2 %, the transistors' own gain error,
which the earlier model's OTA gain did not give. At these
points the model's levels lie 1.1 mV to 1.2 mV above the transistors'
at the top of the range, so the limit that the sweep finds moves by less
than 0.01 pF of span.

The model's column is of the earlier fine transfer record (make
transfer-fine on fe9101f), in which the model took the typical OTA's
figures and no error of the converters or the amplifier. The present
record (make transfer-fine on 0080d2e) reads OUT = 1.28479 V at
Cx = 10 pF and a gain error of -0.192 % at CF = 3, C0 = 24, and 1.36493 V
and -0.182 % at CF = 2, C0 = 1, within 0.05 mV and 0.012 % of the
transistors. The transistor runs were not repeated for it.

The transistor runs were started as `signoff sim signoff/readout.toml
transfer --corner fast_hot --at cf1=1 --at cf0=1 --at c04=1 --at c03=1 --at c02=0 --at c01=0 --at c00=0 --at
cx0=6p` and the same with `cf0=0`, `c04=0`, `c03=0`, `c00=1` and
`cx0=0.25p`, both on cba7fe0 with the working tree's netlists. Their
waveforms are not kept.
