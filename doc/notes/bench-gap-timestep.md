# Gap Figures Off by the Time Step

The first runs of bench phase_delay with the break-before-make gaps used
`tran 1n 10u` with the default truncation tolerance. At tt they read
ex_gap_rise_ns = 0.845 and az_gap_fall_ns = 0.837 ns, while the same deck
stopped at 2.3 us with a 50 ps maximum step read 1.864 and 1.892 ns. The
simulator took steps of several hundred picoseconds through the buffer
edges, and the 10 % and 90 % crossings were interpolated across them.

The deck now sets trtol = 1, and reads 1.867 and 1.905 ns at tt, within
20 ps of the fine-step run, in about two minutes per corner. All runs are
ngspice on the tt run deck of the bench on branch drive.
