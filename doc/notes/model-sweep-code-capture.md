# Sweep Bench Read Points Before Their Codes Loaded

## Failure

`make swing` on 9821d17 found no usable CF at C0 = 0, where the record of
0080d2e had CF = 2 and 3. The first sample of that pair read OUT at
0.2501 V (clipped) with Cx = Cref = 0, and converter B at 1.181 V instead
of VREF.

## Cause

bench/logic/model_sweep_tb.sv changed the CF and C0 pins after VALID fell
and took the next period's sample as the new point's, as the sequencer
did when codes reached the arrays at the next edge 1. The sequencer now
loads a change only at edge 2 of a pair's first period (rtl/sequencer.sv,
code capture), so the first one or two samples after each code change
were read with the previous codes: at C0 = 0 the first point ran with the
bench's starting C0 = 20, and at each later pair with the previous pair's
codes. The record of 0080d2e ran on the sequencer from before the code
capture moved, which is why it did not show this.

## Fix

The bench waits, period by period, until the sequencer holds the point's
codes, and fails if they are not loaded within two pairs. A test in
tests/test_model_records.py runs the bench over a change of C0 and of CF
and checks every sample against the model's expected output; it fails
on the earlier bench.
