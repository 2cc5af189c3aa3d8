# Model: Pair Split of the Transistors Is a Few Microvolts

## 1 Problem

The model bench compared only the pair averages, so a copy of the model in
which the sensor never changed converters gave the same figures. Comparing
the two samples of each pair as well did not help at first. On the
transistors the CHOP = 1 and CHOP = 0 samples of a pair differed by -1.5 uV
to +3.9 uV at tt (bench model on 7f2b072), and the model's differed by
exactly 0.

## 2 Cause

Both converters simulate the same extracted core, and in a pair each holds
the sensor once and the reference once. With equal converters the two
samples are equal whatever the chopping does, so the split carries only the
simulator's scatter. A model that does not chop cannot be told from one
that does until the converters differ.

## 3 Fix

Bench model puts 16 fF across converter A's Cf (from SUMA to OUTA), 0.1 %
of Cf at CF = 3, in its own copy of the transfer deck and, as
`+cf_across_a_pf`, in the model. A pair then splits by
(Cx + Cref)/Cf * (Cs/Cfb) * VREF times 0.1 %, 1.12 mV at dC = 0 to
1.57 mV at dC = 4 pF at tt. Row model_split holds the largest difference of
the model's split from the transistors' to 0.02 % FS. The model followed
within 0.0024 % FS at tt and 0.0014 % FS at fast_hot, while a model that
does not chop misses by 0.25 % FS or more. The imbalance also moves the
pair average, so the transistors' gain error in this bench reads about
0.05 % more negative than in bench transfer (-0.179 % against -0.128 % at
tt), and the model follows it.
