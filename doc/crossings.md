# Range Crossings

`make crossings` runs each block's shortest bench, outside CI, at the
corners where the specification's ranges cross (signoff/crossings/
crossings.toml): slow_cold (ss, 1.62 V, -40 C, passives high, from the
locked limits), ff_hot_low (ff, 1.62 V, 85 C), passives against
transistors (ss_passive_low: ss, 1.62 V, -40 C with res and cap low;
ff_passive_high: ff, 1.98 V, 85 C with res and cap high), and VDDD apart
from VDDA both ways (ff_vddd_low: ff, VDDA 1.98 V, VDDD 1.62 V;
ss_vddd_high: ss, VDDA 1.62 V, VDDD 1.98 V). The generated records, with
every figure and row verdict, are:

| Record                       | Run                                              | Content |
|------------------------------|--------------------------------------------------|---------|
| crossings/blocks.md          | make crossings on 421d182                        | 14 benches at 6 corners |
| crossings/autozero.md        | make crossings, 3 benches, on 92f40e9            | diffamp_step, stability and noise again, after the auto-zero switch changed |
| crossings/transfer.md        | make crossings, transfer, on 47544c3             | whole-circuit transfer at the two worst corners, each with VDDD at both ends |

421d182 and 47544c3 had the auto-zero switch of daabe8b (one phase for
both gates); 92f40e9 has the present one. The blocks other than the
difference amplifier, and the transfer deck, are the same in all three.

The block decks cv_step and diffamp_step changed after these records: the
first now steps a second converter on the reference array, and the second
ramps its inputs over 8 us (notes/model-block-slewing.md). Their figures
here are those of the earlier decks, and the crossings were not run again
with the new ones. The transfer record ran the sequencer from before its
code capture moved to pair starts.

## Findings

Every row that a crossing bench feeds was met at every crossing corner,
except the stretch row noise_1ff, missed everywhere as at the lock's
corners (1.261 to 1.928 fF against 1 fF). The runs found:

1. **Auto-zero switch charge (mended).** diffamp_step read an output offset
   of -0.838 mV at ff_hot_low on 421d182, -7.4 fF of residual, against
   -0.03 to +0.17 mV at the lock's corners. The cause and the fix are in
   notes/diffamp-az-injection.md. On 92f40e9 the offset reads -0.114 to
   +0.183 mV at the six corners (crossings/autozero.md), and the
   mismatch runs of the residual rows hold it (doc/mismatch.md).
2. **Auto-zero phase margin.** The smaller SUMD-side gate of the new switch
   leaves diff_autozero at 61.2 deg at ss_passive_low (71.2 deg before),
   inside row phase_margin's 55 deg; the other loops read at least
   69.4 deg there. notes/crossing-autozero-margin.md has the history.
3. **Noise at ff_passive_high.** 1.928 fF against 2 fF: met, but the aim of
   1.6 fF (notes/noise-reset-frozen.md) is missed at this corner, as at
   fast_hot (1.698 fF).
4. **OTA budgets of the plan, not rows.** Bench ota_ac reads the OTA alone
   in unity gain into 40 pF at 49.7 deg at ff_hot_low, 50.7 deg at
   ss_passive_low and 59.0 deg at ff_vddd_low, against the plan's 60 deg;
   bench ota_swing reads its smallest gain over 0.25 V to 1.37 V at
   74.2 dB at ff_hot_low against the plan's 80 dB. No loop of the macro
   puts 40 pF on the OTA in unity gain; every loop with its own
   capacitors (bench stability) keeps at least 61.2 deg, and the transfer,
   whose gain error the OTA's gain sets, holds at every corner. These
   budget misses are recorded and not mended.
5. **Break-before-make.** phase_delay's smallest gap is 1.436 ns, at
   ff_passive_high and ff_vddd_low; every pair breaks before it makes at
   every crossing.
6. **Whole-circuit transfer at the two worst corners** (ss_passive_low,
   the smallest phase margin, and ff_passive_high, the most noise), each
   with VDDD at 1.62 V and 1.98 V: gain error -0.151 to -0.162 %, INL at
   most 0.0027 % FS (crossings/transfer.md).

Nothing failed to run: 84 + 18 + 6 bench runs, 0 runs that failed.
