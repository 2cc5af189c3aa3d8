# SUM wiring over the Cf bottom plates put 210 fF across Cf

With the first drawn core, bench core_step read a step error of -1.29 % at
tt, -1.14 % at slow_cold and -1.49 % at fast_hot (signoff run
signoff/core.toml on branch layout2 at 0c0edf0), against +0.006 % on the
schematic. The extracted netlist (signoff extract signoff/core.toml cv_core)
held 62.9 fF from SUM to OUT and 49.8, 49.0 and 48.0 fF from SUM to the
bottom plates of the three switched groups. At CF = 3 all four nets are on
OUT, so 210 fF lay across the 16 pF of Cf.

The Cf array alone gave 51.0 fF of that to OUT and all of it to the bottom
plates. Every unit had an m4 strap along its whole length over its own
bottom plate, about 3 fF a unit. Magic does not let the MIM layer screen m4
from m3: layout/cf_capm_compare.tcl extracts the array as drawn and with
mimcap and mimcc erased, and both gave the same figures to 0.01 fF. In
silicon the top plate lies between the strap and the bottom plate and is
itself on SUM, so nearly all of this is an artefact of the extraction. It
had to go all the same, because sign-off simulates the extracted netlist.
The other 12 fF to OUT came from the port channel under the core, where the
SUM track ran beside the OUT track.

Every Cf unit now has a two-cut top contact in the middle of one edge, and
its m4 leaves the plate at once. Odd rows face up and even rows down, so
the contacts of two rows meet in a gap that carries only an m4 SUM bus,
2.9 um from the plates on either side. The bottom plates drop into the
other gaps, their spines stay on the right, and SUM leaves the array on the
left. SUM now takes the lowest channel track, whose only neighbour is VREF.
The switch rows moved under the array, which narrowed the core.

The results before and after are compared below (signoff run and signoff
extract on signoff/core.toml, branch layout2, at 0c0edf0 and at 944ff4e).
Both runs ended in SIGNOFF PASS.

| Figure                   | Before           | After            |
|--------------------------|------------------|------------------|
| SUM to OUT               | 62.9 fF          | 4.9 fF           |
| SUM to each bottom plate | 48.0 to 49.8 fF  | 4.35 fF          |
| Total across Cf, CF = 3  | 209.7 fF         | 17.9 fF          |
| core_step at tt          | -1.29 %          | -0.114 %         |
| core_step at slow_cold   | -1.14 %          | -0.100 %         |
| core_step at fast_hot    | -1.49 %          | -0.144 %         |
| Core width x height      | 448.3 x 299.7 um | 403.0 x 299.7 um |
| Core area                | 134 358 um2      | 120 795 um2      |

The array's 17.4 fF of what is left reads the same with and without the
MIM layers. About 0.2 fF of it sits at each top contact, where the m4 crosses
the edge of the plate (a lone unit with its contact, extracted the same way
in a scratch run that was not kept), and most of that is screened in
silicon as well. The rest is the fringe from the SUM buses to the plate
edges, which is real. SUM to VSSA rose from 52 fF to 89 fF and SUM to VREF
from 17 fF to 27 fF. Those load the summing node only and do not enter the
gain. The OTA's MIM units still carry their narrow m4 strip over the plate
and read slightly high for the same reason. That was not changed here.
