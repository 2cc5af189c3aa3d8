.. ============================================================================
.. design_review.rst          Review findings, fixes and covering runs
.. ============================================================================

==============================
ardcapreadout Design Review
==============================

1 Findings on the plan
======================

The plan was reviewed before design by reviewers who had only the
requirements and the plan. Each finding below was worked as a concrete case,
and the fix is in the design. The table gives the failing case, its severity,
the fix and the test or run that covers it. A row whose test is not built yet
is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - AZ opened one clock before EXC stepped, so Gp = 1 nS put 7 fC on Cf
       after the reset-level sample (-7.8 fF in both chop states).
     - breaks residual
     - EXC steps a short, kit-built delay (50 ns at tt) after the edge that
       opens RST, see DR11 for the order of AZ and RST.
     - ``residual`` bench at tt with Gp = 1 nS and 0, row ``dr1_gp_leakage``
       (at most 0.5 fF apart).
   * - DR2
     - VALID fell and AZ closed on one edge, so the ADC hold raced the
       auto-zero switch (0.1 to 0.4 % FS).
     - breaks transfer, inl
     - VALID falls at edge 15, AZ closes at edge 0.
     - ``transfer`` bench at tt with 10 fF probes holding 1 ns before and
       after the ADC, rows ``dr2_hold_early`` and ``dr2_hold_late`` (0.02 %
       FS).
   * - DR3
     - An OTA with 60 deg into 10 pF keeps 26 to 36 deg at the 36 pF that the
       converter drives in reset.
     - breaks phase_margin
     - OTA sized for 60 deg at unity gain into 40 pF.
     - ``stability`` bench, each loop broken at the OTA output, converter
       reset and sense at every CF code with Cp2 = 0 and 20 pF, amplifier
       auto-zero and amplify, at every corner (row ``phase_margin``; 50 pF
       printed as ``pm_extra_deg``).
   * - DR4
     - A plain nfet passing 0.9 V at ss, -40 C, 1.62 V has 1 to 2 Mohm;
       low-threshold switches leak into summing nodes at fast_hot.
     - breaks every row at slow_cold
     - lvt transmission gates, T-switches on every summing node with the
       middle node held at VREF.
     - ``tgate_ron`` at slow_cold (row ``dr4_switch_ron``, 50 kohm),
       ``tswitch_leak`` at fast_hot (row ``dr4_summing_leak``, 10 pA), then
       ``transfer`` at slow_cold.
   * - DR5
     - With cap low, OUT reached 1.49 V, 0.13 V from a 1.62 V supply; CF = 0
       at C0 = 5 pF asks for -0.23 V.
     - breaks inl at the crossings
     - Coff = 0.75 pF steps with the excitation and centres OUT; usable CF
       is tabulated per C0.
     - ``make crossings`` (doc/crossings.md); ``make swing`` runs every
       code pair on the model at the three MIM corners (doc/swing.md).
   * - DR6
     - A supply ramp with ACT high left the state machine anywhere; a 2 us
       ACT glitch killed the bias while READY stayed high.
     - risks bias_startup, logic_reset
     - Power-on reset cell, synchronised ACT, enables from registered state
       only, illegal states decode to OFF.
     - Icarus reset test with ACT high from time zero (row ``logic_reset``);
       ``wakeup`` bench with a 2 us glitch across one CLK edge (row
       ``dr6_act_glitch``); ``startup`` with EN from the power-on reset on
       10 us and 1 ms ramps; ``powerup``, the whole circuit on a supply ramp
       with the gate-level sequencer (row ``dr6_powerup``).
   * - DR7
     - 20 flip-flops leak 166 nA at ff, 1.98 V, 85 C and a running clock adds
       63 nA.
     - risks powerdown_current
     - Clock gated in OFF except the synchroniser, flip-flops without reset
       where none is needed, a budget per supply pin.
     - ``powerdown`` bench at fast_hot, split by VDDA, VDDD and VREF, clock
       running and stopped (rows ``powerdown_current`` and
       ``dr7_clock_stopped``); see R1 for the phase driver's leakage.
   * - DR8
     - In sense and amplify the summing nodes touch only capacitors, so .op
       set them by gmin and an 80 dB OTA sat at a rail.
     - risks noise, phase_margin
     - A 1 Gohm DC path across the feedback capacitor (pole near 10 Hz) in
       the AC and noise decks, which print their operating points.
     - Rows ``dr8_operating_point`` and ``dr8_noise_operating_point``: every
       loop output within 10 mV of VREF, the level the transient holds at
       that phase.
   * - DR9
     - The kit adds 0.15 um to each MIM side, so a plan value of 5 pF read
       as 5.135 pF and the gain came out 0.9 % low.
     - risks transfer_tt, residual
     - Units sized with the kit's rule; scripts compute nominal values from
       the netlists and the rule at each corner.
     - ``tests/test_capacitance.py``; the transfer and residual benches print
       the capacitor values they used.

2 Findings from simulation
==========================

Two faults of the plan were found by the first whole-circuit runs (DR10,
DR11). They change the architecture, so they are reviewed here like the
findings above. A review of the first whole circuit, which read its
netlists, benches and scripts and simulated stress cases, found R1 to R8;
later reviews found R9 and R10.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR10
     - The difference amplifier shorted Cfb during auto-zero, so its OTA
       offset reached OUT unscaled. It is common to both chop states, and a
       16-sample mismatch run read 13.7 to 15.1 fF against 5 fF.
     - breaks residual
     - Cfb's far plate is held at VREF during auto-zero and switched to OUT
       after it, so Cfb stores the offset.
     - ``residual`` mismatch run at tt (row ``residual``).
   * - DR11
     - With RST opening before AZ, Gp current flowed while the converter was
       open and the converter output lagged that charge by its closed-loop
       time constant (1.4 us). The lagging charge missed the reset sample:
       -1.5 fF for Gp = 1 nS at tt, against 0.5 fF.
     - breaks dr1_gp_leakage
     - AZ opens at edge 6 while RST still holds the summing nodes, and RST
       opens at edge 7 just before the excitation step. RST injection then
       reaches the reading (about 0.3 fF per converter at the corners).
     - Row ``dr1_gp_leakage``; Icarus phase-table checks (row
       ``logic_phase``).

   * - R1
     - Power-down read 3519 nA at fast_hot against 500 nA; 3485 nA flowed in
       phase_driver through 68 regular-Vt PMOS at L = 0.15 um (368 nA per
       8 um device).
     - breaks powerdown_current
     - Every PMOS of the drive logic is pfet_01v8_hvt (notes
       drive-powerdown-hvt.md, seq-powerdown-driver-leak.md).
     - ``powerdown`` at fast_hot (rows ``powerdown_current``,
       ``dr7_clock_stopped``, ``s3_clock_stopped_after_act``);
       ``phase_delay`` at slow_cold for the edges.
   * - R2
     - In the power-down bench the gate-level sequencer skipped counter
       codes and cleared its synchroniser, so READY was low when ACT fell
       and the clock-stop case was never reached.
     - breaks s3_clock_stopped_after_act
     - CLK is a PWL with 200 ps edges and breakpoints after each edge, so
       the kit cells switch inside short steps; every gate-level bench runs
       the RTL on the same pins and compares the outputs in every CLK phase
       (note seq-gate-transient-steps.md).
     - Rows ``r2_gate_sequencer_rtl`` (and its wakeup and powerup forms),
       ``r2_ready_before_act_fall``.
   * - R3
     - EN and ENB from phase_driver on VDDD drove PMOS devices on VDDA. At
       fast_hot with VDDA = 1.98 V and VDDD = 1.62 V the bias fell from
       1.39 to 0.74 uA and the transfer read -2.05 % and 0.79 % FS.
     - breaks transfer, inl
     - Every sequencer output is level-shifted into VDDA and every analog
       drive is made on VDDA; CLK, ACT, the codes and the d_cosim bridges
       swing to VDDD in the benches (notes drive-level-shift.md,
       vddd-below-vdda.md).
     - Rows ``r3_transfer_vddd_low``, ``r3_inl_vddd_low``,
       ``r3_wakeup_vddd_low`` (fast_hot, VDDD 1.62 V) and their
       ``_vddd_high`` forms (slow_cold, VDDD 1.98 V).
   * - R4
     - The reset level is sampled at edge 6 and RST opens at edge 7, so the
       noise frozen on each summing island is not subtracted, and the
       estimate left it out (with the ADC load wrongly kept in auto-zero).
     - breaks noise at fast_hot
     - The estimate runs each phase with its own loads, a reset-phase deck
       and an island-charge probe for each converter role, and a measured
       amplifier noise gain; the OTA's cascode mirror was lengthened. The
       DR11 order stays, because the old order fails dr1 (note
       noise-reset-frozen.md).
     - Rows ``noise`` (1.56, 1.40 and 1.70 fF at tt, slow_cold and
       fast_hot) and ``r4_frozen_noise``; ``dr1_gp_leakage``.
   * - R5
     - Each drive and its complement overlapped by one inverter, so the
       excitation drivers and the reference array's bottom-plate drivers
       shorted VREF to VSS on every edge and Cfb's far-plate switches joined
       OUT to VREF as AZ changed.
     - risks residual, VREF
     - One non-overlapping buffer cell per line (AZ, EX, G0 to G4) gives
       the two phases with their complements (note
       drive-break-before-make.md). VREF charge per period fell from 28.815
       to 28.491 pC.
     - ``phase_delay`` prints every gap (smallest 1.43 ns at fast_hot).
   * - R6
     - Active current left out the sequencer, because d_cosim draws no
       supply current.
     - risks active_current
     - Bench wakeup runs the sequencer as kit cells and counts VDDA and
       VDDD.
     - Row ``active_current``.
   * - R7
     - Bench powerup ran the d_cosim bridges at fixed levels while VDDD
       ramped, and bench startup held EN at VDD from t = 0 while the supply
       ramped.
     - hides dr6_powerup, bias_startup
     - Powerup runs the gate netlist; startup takes EN from the power-on
       reset on the ramped supply and has a 1 ms ramp case (note
       bias-startup-slow-ramp.md).
     - Rows ``dr6_powerup``, ``r8_ready_period_powerup``,
       ``bias_startup``.
   * - R8
     - The wake-up figure took the first sample after READY, so a READY
       that rose late would still pass.
     - hides wakeup
     - The sample of period 3 counted from the ACT rise is compared, and
       the period in which READY rose is printed.
     - Rows ``wakeup``, ``r8_ready_period``.
   * - R9
     - The stability bench reversed the current-injection ratio, which hid
       reset and auto-zero margins of 38 to 47 deg at slow_cold.
     - breaks phase_margin
     - Wider RST and auto-zero switches, 50 pF Miller capacitance, more
       output current.
     - Row ``phase_margin``; a known-loop test.
   * - R10
     - The power-down benches run the sequencer's kit cells without
       junction areas or wiring capacitance, so their figures read low.
     - understates powerdown_current
     - The datasheet and README say so beside the figures.
     - None; documents only.

3 Second review of the plan
===========================

A second reading of the plan found three cases (S1 to S3). None was
simulated by the reviewer. Each is entered with what was run here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The CF rule admitted CF = 3, C0 = 0, Cx = 9 pF at 1.62 V, which asks
       for OUT = 1.69 V, and Cx = 2 pF with C0 = 7 pF (0.11 V). It also
       refused C0 above 7 pF at the largest Cf.
     - wrong datasheet
     - The rule now also requires OUT from the transfer equation to stay
       within 0.25 V to 1.37 V at every MIM corner, and allows VREF*Cref/Cf
       up to 0.44 V.
     - ``make swing`` (doc/swing.md) gives the datasheet's usable-CF table.
       Its two edge codes (CF 3 with C0 24, CF 2 with C0 1) were run once
       on transistors at fast_hot.
   * - S2
     - CF and C0 went straight to the arrays, so a code change in mid-period
       moved OUT while VALID was high.
     - breaks readings
     - The sequencer registers both codes while RST and AZ are closed. The
       capture was later moved to pair starts (M3 in section 6): the codes
       load at edge 2 of a pair's first period, within 32 flip-flops.
     - Icarus bench changes a code in mid-period and checks that the arrays
       follow only at the next load (rows ``logic_phase``,
       ``logic_code_pairs``).
   * - S3
     - A user who stops CLK when ACT falls leaves the macro fully powered
       (about 54 uA).
     - breaks power-down in use
     - The enables fall on the 4th rising CLK edge after ACT falls, and the
       pin table states that CLK must run for 4 edges.
     - Icarus bench counts the edges; ``powerdown`` bench stops CLK after
       the 4th edge and measures the supply current (row
       ``s3_clock_stopped_after_act``).

4 Review of the changed plan
============================

The level shift, the break-before-make drives, the reset-phase noise
estimate and the drawn core changed the plan. One reviewer who had only the
specification, the plan and a description of the changes read them and
worked the cases below by hand; nothing was simulated in that review. Each
finding is entered with what was done and run here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - With AZ opening before RST, the RST switches' charge injection and
       the coupling of their gate lines onto SUM reach the reading from both
       converters, with the same sign in both chop states (2.2 fF for each
       femtocoulomb per converter). The residual was run at tt only.
     - risks residual
     - None to the circuit. The residual is now held at every corner on the
       extracted core, which carries the drawn gate-line coupling.
     - Rows ``residual`` (tt), ``residual_slow_cold`` and
       ``residual_fast_hot``, 16 mismatch samples each; ``make mismatch``.
   * - C2
     - With VDDA up and VDDD at 0 V the level shifters' latches have no
       driven input and settle by mismatch alone, so EN can come up high
       (about 53 uA) and XA and XB can both close.
     - risks power-down in use
     - VDDD must be present whenever VDDA is; the pin table states it. A
       simulation cannot show the fault, because ngspice resolves a
       symmetric latch the same way every time.
     - None. The rule is written in the README pin table.
   * - C3
     - The AZ T-switch and Cfb's VREF-side switch share the AZ "on" drive,
       so they open together at edge 6 and part of the far-plate switch's
       charge may be frozen on SUMD (0.30 fF for each 0.1 fC).
     - risks residual
     - The residual rows then failed at tt and fast_hot (as low as
       -10.7 fF) with two plain T-switches for AZ: their own SUMD-side
       channel charge and the OUT-side gate's, carried through the middle
       node, not the far-plate switch's. The AZ switch is now one cell,
       tswitch_az: a small SUMD-side gate opens first, and the OUT-side
       gate and middle clamp switch one break-before-make gap later (note
       diffamp-az-injection.md).
     - Residual rows as for C1; bench ``diffamp_step`` prints the term
       alone as ``offset_error_mv``.
   * - C4
     - The estimate seemed to count the sense and amplify phases twice, and
       used the capacitor ratio 5.25 as the auto-zero noise gain, which
       leaves out the summing node's own parasitics.
     - estimate about 8 % off
     - Each single sample already counts once above 1/T (the reset-level
       sample is its own term), so the first point does not apply. The
       amplifier's noise gain is now measured with the loop closed (5.34 at
       tt).
     - Bench ``noise`` prints ``amplifier_noise_gain``; note
       noise-reset-frozen.md.
   * - C5
     - With 50 pF strays at slow_cold, the converters' reset (about 3.9 us
       per time constant) leaves residue at the edge-6 sample that the
       double sampling no longer cancels, a few femtofarads.
     - risks stray_shift_50p (stretch)
     - None; the binding row at 20 pF reads well inside its limit. The
       stability bench gives the reset loop a time constant of 1.1 us at
       slow_cold with 50 pF, not 3.9 us (CI 04ada3f).
     - Stretch row ``stray_shift_50p`` at every corner.
