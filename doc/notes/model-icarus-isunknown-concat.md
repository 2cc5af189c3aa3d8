# Model: $isunknown on a Concatenation in Icarus

## 1 Problem

The model's transfer testbench counted unknown outputs with
`$isunknown({valid, ready, chop})` at each rising CLK edge after ACT. It
counted 215 unknowns while the same three signals printed as 000.

## 2 Cause

Icarus Verilog 13 returns 1 from `$isunknown` on a concatenation even when
every bit is known. A named vector or a single bit gives the right answer.

## 3 Fix

The testbench tests the reduction instead, `(^{valid, ready, chop}) === 1'bx`,
which is x exactly when a bit is x or z. Benches that check a group of
signals for unknowns should first assign it to a named vector or use the
reduction.
