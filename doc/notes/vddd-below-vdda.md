# Transfer with VDDD Below VDDA

## 1 Problem

The logic pins, the d_cosim bridges and the ADC's bridge now work at the
VDDD level, and the r3 rows with VDDD apart (r3_transfer_vddd_low and the
like) run the whole circuit with the two supplies 0.36 V apart. The
transfer bench gave the following figures (signoff sim on branch seq).

| Corner, supplies                      | gain_error_pct | inl_pct (% FS) |
|---------------------------------------|----------------|----------------|
| fast_hot, VDDA 1.98 V, VDDD 1.62 V    | -2.04          | 0.80           |
| slow_cold, VDDA 1.62 V, VDDD 1.98 V   | -0.015         | 0.0067         |

The first case misses the transfer limit of 2 % and the INL limit of
0.1 % FS. The second meets both.

## 2 Cause

The likely cause, which no bench of its own has confirmed yet, is that
enable and switch drives at the VDDD level reach PMOS devices whose sources
are on VDDA. A gate at the high level of VDDD then sits 0.36 V below the
source, which conducts in weak inversion at fast_hot. Bench wakeup at
fast_hot with VDDD at 1.62 V drew 21.3 uA from VDDA and 1.65 uA from VDDD,
where bench startup draws 85 uA from VDDA for the bias and the three OTAs at
fast_hot with full enable levels, and bench wakeup at tt draws 0.13 uA from
VDDD. The bias and the OTAs therefore run starved, and the open switches can
also leak into the summing nodes. With VDDD above VDDA the gates hold the
PMOS devices off, and that case meets its rows.

The wake-up rows still hold with the supplies apart (signoff sim on branch
seq), as the following table shows.

| Corner, supplies                      | settle_pct (% FS) | rtl_mismatches |
|---------------------------------------|-------------------|----------------|
| fast_hot, VDDA 1.98 V, VDDD 1.62 V    | 0.0055            | 0 of 297       |
| slow_cold, VDDA 1.62 V, VDDD 1.98 V   | 0.00007           | 0 of 297       |

## 3 Fix

Level shifters between the phase driver and the switches on VDDA, which
belong to the drivers and are not built yet. The rows stay in
signoff/pending until they land.
