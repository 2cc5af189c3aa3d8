# Long Noise Record on the Model

`make noise-record` runs 2000 chop pairs on the real-number model at tt
with CF = 3, C0 = 20 and Cx = 9 pF, noise on and seed 1, and
`scripts/model_records.py noise` takes the pair averages less their mean
in fF at the gain of the kit's nominal values. The model draws one
Gaussian value per reading when AZ opens, with an rms of sqrt(2) times the
pair-averaged figure it is given (`+noise_ff`), so the record checks that
the drawn noise averages over pairs as the estimate assumes. The figure
given is the estimate from .noise at tt of run CI 93d5ad4 (1.555 fF rms,
schematic), which is also the model's default.

## 1 Result

The table gives the record of the run "make noise-record on fe9101f".
doc/noise_record.csv holds every pair.

<!-- record: begin -->
| Figure                                  | Value        |
|-----------------------------------------|--------------|
| pairs                                   | 2000 |
| rms of the pair averages                | 1.560 fF |
| estimate given to the model (noise_ff)  | 1.555 fF |
| ratio                                   | 1.003 |
| largest magnitude                       | 5.176 fF |
<!-- record: end -->

The rms of 2000 independent pairs carries a standard error of about
1.6 %, so 1.560 fF against 1.555 fF agrees. The record shows the spread
of the estimate as the ADC will see it after pair averaging. It adds
nothing to the estimate itself, because the model takes the noise as one
figure and has no noise of its own.
