# Residual at slow_cold from Integration Error

Bench residual read -3.87 fF at slow_cold with no mismatch (Gp = 1 nS
stage), and -3.00 fF without Gp, against about -1.7 fF at tt. A split by
simulation (the residual deck at slow_cold, run by hand with changes made
for the test only) showed the figure moving with the delay of the
excitation step after RST opens:

| Excitation delay added | no Gp, default reltol | no Gp, reltol = 1e-4 | no Gp, reltol = 1e-5 |
|------------------------|-----------------------|----------------------|----------------------|
| 0                      | -3.00 fF              | +0.21 fF             | +0.32 fF             |
| 1 us                   | -0.62 fF              | -0.01 fF             | +0.31 fF             |

The converters' steps agreed within 7 uV between the two delays, and
replacing the auto-zero T-switch or Cfb's plate switches by ideal switches
left the dependence in place, so no device leaked charge. It was the
integration error of ngspice's default reltol (1e-3) in the fast transient
of the excitation step, which broke charge conservation on the summing
nodes by a fraction of a femtocoulomb. With reltol = 1e-5 the figure no
longer depends on the delay.

signoff/readout.toml now sets reltol = 1e-4 for every simulation, which
agrees with 1e-5 within 0.2 fF at about a tenth more run time (62 s against
55 s for the residual deck at slow_cold; 1e-5 took 105 s). With it, bench
residual at slow_cold reads -0.70 fF with Gp = 1 nS (residual_ff) and the
Gp difference is -0.91 fF (signoff sim, schematic, no mismatch). The
-0.91 fF is the Gp lag of DR11, larger at slow_cold because the loops are
slower; row dr1_gp_leakage holds it at tt only.
