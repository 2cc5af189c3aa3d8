# One Transfer Point Ran as Three

## 1 Failure

`signoff sim signoff/readout.toml transfer --corner fast_hot` with the codes
and Cx0 of one edge point given by `--at` started three ngspice runs of the
whole circuit side by side, where one was meant. Two of them were the
point again with VDDD at 1.62 V and at 1.98 V.

## 2 Cause

The rows r3_transfer_vddd_low and r3_inl_vddd_low hold the transfer bench
at fast_hot with their own `at` (VDDD 1.62 V), and the slow_cold rows with
1.98 V. signoff sim runs every `at` set that a row of the bench asks for at
the corner, and adds the command line's `--at` values to each of them, so
the run folder held `..._cx0_6p`, `..._cx0_6p_vddd_1.62` and
`..._cx0_6p_vddd_1.98`. Each run takes one core for about ten minutes.

## 3 Fix

The two VDDD runs were stopped by their process ids, and the point was
read from the folder without a VDDD suffix. The `--at` values reach the
deck: run.sp carries `.param c04=1.0` and the others after the deck's own
`.param` lines, so they win. A single point outside CI should be started
with the cores to spare for all of the bench's `at` sets at that corner,
or its extra runs stopped at once.
