# Overlapping Complementary Drives

## 1 Failure

phase_driver made each drive through two inverters and its complement
through three, so both sides of a pair conducted for about one inverter
delay on every edge. In exc_driver the VREF gates (MNH, MPH) and the
pull-down MNL then joined VREF to VSS through 40 um and 20 um devices, in
the sensor's driver and in the Coff driver alike. The bottom-plate drivers
of cref_array did the same between VREF and VSS, and Cfb's far-plate
switches in diff_amp (xfbref, xfbout) joined OUT to VREF as AZ changed.

## 2 Fix

The cell nonoverlap takes one line and gives its two phases, each with its
complement (ON, ONB and OFF, OFFB). A side starts only after a NOR has seen
the other side's true output low and its complement high, and two
long-channel inverters after the NOR set the gap. The complement is sensed
by an inverter with a high threshold, because the heavily loaded complement
is the slower edge. One instance serves each line that needs it.

| Line  | ON, ONB drive                          | OFF, OFFB drive           |
|-------|----------------------------------------|---------------------------|
| AZ    | AZ T-switch, xfbref                    | xfbout                    |
| EXL   | MNH and MPH of both excitation drivers | MNL of both drivers       |
| Gn    | group n pull-down of cref_array        | group n VREF gate         |

exc_driver now takes UP, UPB and DN, and cref_array takes DNn, UPn and UPnB
for each group. The RST switches and the cf_array selects only switch
between equal potentials and keep their two-line drive, as do XA, XB and EN.

## 3 Result

Bench phase_delay prints each gap from the last switch of the breaking side
turning off to the first of the making side turning on, with an nfet gate at
10 % of VDDA and a pfet gate at 90 % taken as the edge of conduction, since
both devices are well below threshold there. Rise and fall name the edge of
the line that the sequencer drives. The gaps are these:

| Figure          | Breaking side                     | Making side                       |
|-----------------|-----------------------------------|-----------------------------------|
| ex_gap_rise_ns  | pull-downs MNL (EXOFF)            | VREF gates MNH, MPH (EXON, EXONB) |
| ex_gap_fall_ns  | VREF gates MNH, MPH               | pull-downs MNL                    |
| az_gap_fall_ns  | AZ T-switch and xfbref (AZON, AZONB) | xfbout (AZOFF, AZOFFB)         |
| az_gap_rise_ns  | xfbout                            | AZ T-switch and xfbref            |
| gN_gap_rise_ns  | group N VREF gate (GNOFF, GNOFFB) | group N pull-down (GNON)          |
| gN_gap_fall_ns  | group N pull-down                 | group N VREF gate                 |
| gap_min_ns      | smallest of the fourteen above    |                                   |

The figures below are from `signoff sim signoff/readout.toml phase_delay`
at each corner on commit 4186f7e (schematic). The Gn rows give
the smallest of the five groups.

| Figure (ns)      | tt    | slow_cold | fast_hot |
|------------------|-------|-----------|----------|
| ex_gap_rise_ns   | 1.870 | 2.994     | 1.436    |
| ex_gap_fall_ns   | 1.985 | 3.131     | 1.532    |
| az_gap_fall_ns   | 1.910 | 3.026     | 1.470    |
| az_gap_rise_ns   | 1.907 | 3.020     | 1.469    |
| Gn gap, rise     | 1.981 | 3.115     | 1.532    |
| Gn gap, fall     | 1.872 | 2.955     | 1.443    |
| gap_min_ns       | 1.870 | 2.955     | 1.436    |

Row r5_break_before_make holds gap_min_ns at 0.5 ns or more at every
corner. Any positive gap breaks before it makes by the definition above.
The limit keeps about a third of the smallest gap (fast_hot) for the wires
of the drawn drive and the mismatch of its inverters, which this schematic
bench does not carry. The two long-channel inverters that set each gap
scale with the corner, so the gap shrinks by about half from slow_cold to
fast_hot.

The buffer adds a few nanoseconds to each line, and the order of the phase
edges is kept. The same bench gives the edge delays below, within the
targets of the note Excitation Delay Too Long for the New Phase Order.

| Figure         | tt     | slow_cold | fast_hot |
|----------------|--------|-----------|----------|
| exc_delay_us   | 0.0515 | 0.0895    | 0.0347   |
| az_lead_us     | 0.0501 | 0.0864    | 0.0335   |
| rst_lead_ns    | 48.8   | 84.9      | 32.4     |
| rstb_lead_ns   | 47.5   | 82.1      | 31.2     |
| exon_rise_ns   | 0.347  | 0.528     | 0.322    |
| exon_fall_ns   | 0.138  | 0.148     | 0.140    |

rst_lead_ns now runs to EXON at 10 % rather than at half supply, so it is
the stricter figure.

The charge that the VREF pin delivers over one interface period in steady
operation fell from 28.815 pC to 28.491 pC. Both figures come from a copy of
the run deck of bench transfer at tt (before on commit f1dcedb, after on
branch drive), stopped after two periods, with `.meas tran integ i(vref)`
over each of the two periods that start at 453.1 us. The two periods agree
to five digits in both runs. The copies are not part of the project. Most
of the charge is the excitation of Cp1 + Cx, Cref and Coff, about 27.7 pC,
so the overlap cost about 0.32 pC per period.

Bench transfer at tt (signoff sim on branch drive) gives a gain error of
0.0215 % and an inl of 0.0216 % FS, against -0.019 % and 0.0083 % FS in the
run CI cdb396c.
