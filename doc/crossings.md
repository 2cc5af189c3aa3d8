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
| crossings/blocks.md          | make crossings on 04ada3f                        | 14 benches at 6 corners |
| crossings/transfer.md        | make crossings, transfer, on 04ada3f             | whole-circuit transfer at the two worst corners, each with VDDD at both ends |

## Findings

Every row that a crossing bench feeds was met at every crossing corner,
except the stretch row noise_1ff, missed everywhere as at the lock's
corners (1.174 to 1.978 fF against 1 fF). The runs found:

1. **Auto-zero switch charge.** diffamp_step reads an output offset of
   -0.091 to +0.243 mV at the six corners. The switch and its history are
   in notes/diffamp-az-injection.md; the mismatch runs of the residual rows
   hold it (doc/mismatch.md).
2. **Phase margin.** Row phase_margin, the worst of the 18 loops with Cp2
   of 0 or 20 pF, reads 56.94 deg at ss_passive_low, the smallest of the
   crossings, against 55 deg, and 66.58 deg or more at the others. The
   four loops with Cp2 = 50 pF, printed beside the row and outside the
   specification's 20 pF, read 54.3 deg at ss_passive_low and 60.63 deg
   or more elsewhere. notes/ota-reset-loop-margin.md has the cause and the
   fix.
3. **Noise at ff_passive_high.** 1.978 fF against 2 fF: met, with 1.1 %
   left. r4_frozen_noise reads at most 0.961 fF against 1 fF, at
   ff_vddd_low.
4. **OTA budgets of the plan, not rows.** Bench ota_ac reads the OTA alone
   in unity gain into 40 pF at 68.1 deg or more (ss_passive_low), above
   the plan's 60 deg; bench ota_swing reads its smallest gain over 0.25 V
   to 1.37 V at 79.92 dB at ff_hot_low against the plan's 80 dB. The
   transfer, whose gain error the OTA's gain sets, holds at every corner.
   This budget miss is recorded and not mended.
5. **Break-before-make.** phase_delay's smallest gap is 1.436 ns, at
   ff_passive_high and ff_vddd_low; every pair breaks before it makes at
   every crossing.
6. **Whole-circuit transfer at the two worst corners** (ss_passive_low,
   the smallest phase margin, and ff_passive_high, the most noise), each
   with VDDD at 1.62 V and 1.98 V: gain error -0.133 to -0.155 %, INL at
   most 0.0039 % FS (crossings/transfer.md).

Nothing failed to run: 84 + 6 bench runs, 0 runs that failed.
