# Model: Hold Probes Read as the Emptied ADC

## 1 Problem

The first model transfer file gave adc_early_pct and adc_late_pct of
-250 % FS through bench_post's hold-shift figures, while the transfer
figures of the same file were right.

## 2 Cause

The hold-shift figures read the early and late probe columns 20 ns after
the ADC switch opens. The testbench wrote the ADC node into both columns,
and the ADC is emptied as soon as VALID is low, so the probes read 0 V.

## 3 Fix

The probe columns hold the last sample from the falling edge of the ADC
switch on, as the 10 fF probes of the transistor deck do. The model has no
nanosecond-scale kick, so both probe figures are 0 on the model.
