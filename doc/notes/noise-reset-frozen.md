# Reset Noise Frozen Outside the Double Sampling

The difference amplifier takes the reset level at edge 6 while RST still
holds each converter in unity gain, and RST opens at edge 7 (DR11). The
charge that the summing island (SUM, the crossbar and the element's own
node) holds when RST opens is never subtracted. The earlier estimate left
that term out, counted the sensor converter's sense noise for both roles,
kept the ADC's 10 pF on the auto-zero phase and a 4 pF pad on the converter,
and added an analytic kT/C for the summing node that the OTA loop in fact
suppresses. It read 1.663 fF at tt.

## 1 Estimate

Bench noise now runs each phase with its own loads:

| Deck             | State                                    | Node               |
|------------------|------------------------------------------|--------------------|
| sense_ROLE       | RST open, EXC at VREF, Cs and wire load  | converter output   |
| reset_ROLE       | RST closed, EXC at VSS                   | converter output   |
| frozen_ROLE      | as reset_ROLE                            | island charge / Cf |
| gain_ROLE        | sense, AC in series with the OTA input   | 1 + Cp/Cf          |
| amplify          | AZ open, ADC 1 kohm and 10 pF            | OUT                |
| autozero         | AZ closed, no ADC                        | SUMD               |
| gain_amplifier   | amplify, AC in series with the OTA input | Ctot/Cfb           |

ROLE is the sensor (Cx = 9 pF, Cp2 = 20 pF) or the reference array (all 31
units on RSNS). The island charge is probed with three controlled sources
that weigh the element's node by Cfar/Cf, SUM by the rest of Cp/Cf plus one,
and subtract OUT, so that noise of the crossbar, which only moves charge
inside the island, drops out. The reset-level sample and the frozen charge
are single samples and count above 1/T (T = 9 clock periods), once each.
The sense and amplify phases count once above 1/T and as double samples
below it, where the three samples of a reading are correlated. The
auto-zero level frozen on SUMD reaches OUT times the measured noise gain,
which includes the summing node's own parasitics (5.34 at tt against 5.25
from the capacitors alone). Cfb's far plate adds kT/Cfb.

## 2 Ways weighed

The figures below are from `signoff sim signoff/readout.toml noise` on the
schematic, with the OTA mirror as drawn before the change in section 3,
unless named otherwise.

| Way                                          | noise_ff at fast_hot | Gp (dr1)               | Cost                                  |
|----------------------------------------------|----------------------|------------------------|---------------------------------------|
| reset sample after RST opens (old order)     | 1.41 (sense and amplifier terms of the DR11 run) | -1.5 fF at 1 nS (DR11) | breaks dr1_gp_leakage (0.5 fF)        |
| reset sample before RST opens (DR11 order)   | 1.705                | -0.31 fF               | frozen island noise counts            |
| as DR11, mirror L = 16 um, W = 2 um          | 1.676                | unchanged              | none                                  |
| as DR11, 15 pF more on the OTA output        | 1.632                | unchanged              | 6 MIM units per OTA                   |
| as above with the mirror change              | 1.609                | unchanged              | diff_autozero PM 56.9 deg at slow_cold |
| as DR11, Miller 40 pF with the mirror change | 1.633                | unchanged              | diff_amplify crossover 46.9 kHz at slow_cold, ADC settling |
| as DR11, T-switch L = 1.4 um                 | 1.643                | unchanged              | diff_autozero PM 26 deg at slow_cold  |
| as DR11, nulling resistors halved            | 1.862                | unchanged              | worse: the loop peaks                 |

The old order removes the frozen terms (at fast_hot the sensor and
reference frozen terms and both reset-level samples, 1.85 fF2 of 5.81 fF2
per reading) but lets the Gp ramp lag the reset sample by the converter and
amplifier time constants, so it fails the review case at five times its
limit. The DR11 order stays. The frozen term itself is OTA noise in unity
gain, which only more Miller or output capacitance lowers, at the cost of
settling or of the auto-zero phase margin at slow_cold. The mirror change
costs nothing and was taken.

## 3 Result

The OTA's cascode mirror (MNML, MNMR) went from L = 8 um, W = 4 um to
L = 16 um, W = 2 um, which lowers its noise current without moving the
operating point (ota_swing and ota_ac at slow_cold unchanged within
0.4 dB and 3 deg). Bench noise on the schematic, with the measured
amplifier noise gain:

| Corner    | sensor_ff | reference_ff | amplifier_ff | noise_ff |
|-----------|-----------|--------------|--------------|----------|
| tt        | 1.238     | 0.957        | 1.534        | 1.549    |
| slow_cold | 1.066     | 0.931        | 1.365        | 1.390    |
| fast_hot  | 1.393     | 1.019        | 1.652        | 1.689    |

The second auto-zero T-switch that the crossing at ss with res and cap low
later needed (note crossing-autozero-margin.md) raised noise_ff to 1.556,
1.398 and 1.700 fF at tt, slow_cold and fast_hot (signoff sim, schematic).

The 2 fF limit holds with 15 % margin at fast_hot. The aim of 1.6 fF is
missed at fast_hot by 0.10 fF, since every way that reaches it costs phase
margin or settling at slow_cold. The row r4_frozen_noise holds the sensor
converter's frozen term to the plan's 1.0 fF budget for that converter.

The figures of bench stability in this note were taken with its
current-injection ratio reversed, which read the reset and auto-zero
margins high; doc/notes/ota-reset-loop-margin.md has the corrected figures
and the present sizes.
