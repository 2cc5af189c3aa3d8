# OTA unity-gain frequency low at slow_cold

The input pair current and the Miller capacitance were first both doubled
(40 pF), which should keep the unity-gain frequency. At slow_cold the bias
cell gives only 0.68 uA and the pair's gm rose by less. Bench stability at
slow_cold gave a crossover of 45.7 kHz in diff_amplify against 50.5 kHz
before. The ADC kick then had about nine time constants to settle in its four
clock periods, against a budget of ten.

The Miller capacitance is now seven 2.5 pF units per side (35 pF). Bench
stability gives 53.1 kHz at slow_cold, 78.5 kHz at tt and 110 kHz at fast_hot
in diff_amplify (50.5, 70.2 and 95.0 kHz before). The cost at fast_hot was
0.05 fF of noise_ff (1.78 fF to 1.84 fF), which a wider pair (W = 120 um) and
15 pF on OUT recovered.

The figures of bench stability in this note were taken with its
current-injection ratio reversed, which read the reset and auto-zero
margins high; doc/notes/ota-reset-loop-margin.md has the corrected figures
and the present sizes.
