# Long Noise Record on the Model

`make noise-record` runs 2000 chop pairs on the real-number model at tt
with CF = 3, C0 = 20 and Cx = 9 pF, noise on and seed 1, and
`scripts/model_records.py noise` takes the pair averages less their mean
in fF at the gain of the kit's nominal values. The model draws one
Gaussian value per reading when AZ opens, with an rms of sqrt(2) times the
pair-averaged figure it is given (`+noise_ff`), so the record checks that
the drawn noise averages over pairs as the estimate assumes. The model
takes the noise estimate and every other parameter from bench model_blocks
at tt in the same run, which runs scripts/noise.py (.noise per phase,
schematic). They are listed below.

<!-- parameters: begin -->
| Parameter | tt |
|---|---|
| OTA gain, lowest over the swing (dB) | 104.30 |
| OTA unity-gain frequency, 40 pF (MHz) | 0.3541 |
| OTA slew rate (V/us) | 0.0519 |
| OTA offset (mV) | 0.0198 |
| OTA swing, low (V) | 0.2500 |
| OTA swing, high (V) | 1.3700 |
| Cf per code step, kit (pF) | 3.99976 |
| Cf per code step with the sensor (pF) | 4.00361 |
| Cf per code step with the reference (pF) | 4.00439 |
| RST charge with the sensor (fC) | -0.5957 |
| RST charge with the reference (fC) | -0.5718 |
| Cref unit, kit (pF) | 0.24998 |
| Cs, effective (pF) | 5.99893 |
| Cfb, kit (pF) | 2.99982 |
| Coff, kit (pF) | 0.74995 |
| Output offset after the auto-zero (mV) | 0.0685 |
| Sensor island stray (pF) | 0.3262 |
| Reference island stray (pF) | 0.3300 |
| SUMD stray (pF) | 0.2790 |
| Noise per pair-averaged sample (fF rms) | 1.555 |
<!-- parameters: end -->

## 1 Result

The table gives the record of the run "make noise-record on b835c76".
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
1.6 %, so 1.560 fF against 1.555 fF agrees. The figures equal those of the
record made with the model's former default of 1.555 fF, because the seed
and the estimate are the same and the drawn noise sets every pair. The record shows the spread
of the estimate as the ADC will see it after pair averaging. It adds
nothing to the estimate itself, because the model takes the noise as one
figure and has no noise of its own.
