# Comparisons in Control Blocks Read as Redirection

In an ngspice control block, `>` on a `let` line is output redirection and
not a comparison. `let settle_us = settle_rise_us > settle_fall_us ? ...`
in bench exc_settle wrote a file named after the right-hand operand and set
settle_us to the rise figure whatever the fall figure was. bench
phase_delay built az_before_exd the same way. The same cause is behind the
note Leakage Bench Picked the Wrong Worst Case.

Both decks now compare with `gt`. az_before_exd was dropped, because
az_lead_us already carries the sign. At tt, slow_cold and fast_hot the rise
figure of exc_settle is the larger one (settle_us 0.057 us, 0.159 us and
0.041 us, signoff sim on branch drive), so its old figure was right by
chance.
