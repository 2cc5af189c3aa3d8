# MIM top contacts over the whole unit added 5 % to Cf after extraction

The first layout of cv_core drew every MIM unit with the generator's full
top-plate contact, so m4 covered the whole unit. On the extracted netlist
bench core_step read a step error of -4.85 % at tt (signoff sim
signoff/core.toml core_step on branch layout), against +0.006 % on the
schematic. The extracted netlist held 815 fF between SUM and the bottom
plates of the Cf array, about 12.7 fF for each 0.25 pF unit. That is Magic's
m4 to m3 overlap capacitance (84 aF/um2) over the unit's area. The MIM layer
lies on a plane of its own in the kit's extraction rules, so it does not
screen m4 from m3, although in silicon the top plate sits between them and
is on the same net as m4.

The top-plate contact of every MIM unit is now a strip 1.0 um wide down the
middle of the unit (generator parameter ccov), and the m4 straps over the
units are 0.8 um wide and lie on that strip. The same bench now reads
-1.29 % at tt, -1.14 % at slow_cold and -1.49 % at fast_hot. What is left,
about 3 fF for each unit, is the overlap and edge capacitance of the strip,
which the MIM plate screens in silicon just as well, so the extracted step
error reads about 1.3 % low.
