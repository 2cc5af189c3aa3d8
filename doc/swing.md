# Swing Sweep over the Codes

`make swing` runs every code pair (CF 0 to 3, C0 0 to 31) on the
real-number model at the three MIM corners and finds the sensor range that
each pair can hold. A pair holds a value of Cx when both converter outputs
lie inside the OTA's range and OUT lies inside the output swing, each from
0.25 V to 1.37 V. Bench ota_swing measured the OTA's open-loop gain over
exactly that range at the three corners (`signoff sim signoff/readout.toml
ota_swing`, schematic, on cba7fe0): at least 104.3 dB at tt, 104.45 dB at
slow_cold and 82.43 dB at fast_hot. The model clips every OTA output at
those two levels, so a level within 1 uV of either counts as clipped.

## 1 Sweep

Each corner runs bench/logic/model_sweep_tb.sv in Icarus with the model's
capacitors from the kit's area rule at its cap corner
(`scripts/capacitance.py`, through bench_post's netlist sums) and its
supply, as the table below gives. The OTA keeps the model's defaults,
the figures of bench model at tt (106.1 dB, 0.354 MHz, 0.052 V/us, clip at
0.25 V and 1.37 V), at every corner. Noise is off.

| Corner    | Supply | MIM  | Cf unit (pF) | Cref unit (pF) | Cs (pF) | Cfb (pF) | Coff (pF) |
|-----------|--------|------|--------------|----------------|---------|----------|-----------|
| tt        | 1.8 V  | nom  | 3.99976      | 0.24998        | 5.99964 | 2.99982  | 0.74995   |
| slow_cold | 1.62 V | high | 4.53584      | 0.28349        | 6.80376 | 3.40188  | 0.85047   |
| fast_hot  | 1.98 V | low  | 3.49954      | 0.21872        | 5.24932 | 2.62466  | 0.65616   |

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
`scripts/model_records.py swing` in the run "make swing on fe9101f".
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

- CF = 3 stops at C0 = 24 on the sensor converter, which reaches 0.2571 V
  at Cx = 10 pF and clips at 10.25 pF.
- CF = 2 stops at C0 = 1 on OUT, which reaches 1.3661 V at Cx = 4.25 pF.
  With C0 = 2 the 4 pF range would need 1.3715 V.

CF = 0 and 1 hold less than 4 pF at every C0, because OUT leaves the swing
first. From C0 = 25 no CF holds 4 pF.

## 3 Against the pin rule

The element part of the pin rule (VREF*Cx/Cf <= 0.55 V and
VREF*Cref/Cf <= 0.44 V with nominal MIM values) admits 42 pairs for the
4 pF range. 16 of them (CF = 1 with C0 up to 3, CF = 2 with C0 from 2 to
13) leave OUT's swing at fast_hot, which the rule's second part excludes.
The sweep admits one pair that the element part refuses: CF = 3 with
C0 = 24, where VREF*Cx/Cf = 0.5625 V for Cx = 10 pF but the converter
stays 7 mV inside the OTA's measured range at fast_hot.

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
differ by a gain term of about 0.2 %, the transistors' own gain error,
which the model's OTA gain does not give. At these
points the model's levels lie 1.1 mV to 1.2 mV above the transistors'
at the top of the range, so the limit that the sweep finds moves by less
than 0.01 pF of span.

The transistor runs were started as `signoff sim signoff/readout.toml
transfer --corner fast_hot --at cf1=1 --at cf0=1 --at c04=1 --at c03=1 --at c02=0 --at c01=0 --at c00=0 --at
cx0=6p` and the same with `cf0=0`, `c04=0`, `c03=0`, `c00=1` and
`cx0=0.25p`, both on cba7fe0 with the working tree's netlists. Their
waveforms are not kept.
