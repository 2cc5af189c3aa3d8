# Sequencer: Code Capture at Pair Starts

## 1 Problem

CF[1:0] and C0[4:0] went from the pins into the code registers at edge 1 of
every period, and the flow's constraints treated them as synchronous to
CLK. They come from the microcontroller's clock domain, so two faults were
possible.

A change near edge 1 could register as a mixed code for one period, with
some bits old and some new (C0 from 15 to 16 read as 31 or 0). A change
inside a chop pair made the pair average two codes. A change of C0 from 20
to 21 taking effect in the pair's second period reads Cx - 5.125 pF, 125 fF
from either code, and a change of CF from 3 to 2 mixes gains of 0.1125 and
0.15 V/pF.

## 2 Fix

A pair is the CHOP = 1 sample followed by the CHOP = 0 sample, the first
pair starting at READY in period 3, so every odd period opens a pair. The
sequencer loads a code only at the start of such a period, and only when
two samples of the pins agree.

| Edge | Action                                                           |
|------|------------------------------------------------------------------|
| 0    | the seven pins are sampled into code_early (every period)        |
| 1    | code_match is set when CHOP is still 0 and the pins equal code_early |
| 2    | code_early loads into the code registers when code_match is set  |

The comparison is registered in one flip-flop, and the load takes the
registered edge-0 sample rather than the pins. A comparison that fed the
seven enables directly from the pins at the load edge could be seen
differently by each flip-flop while a pin changed, which would mix the new
code with the old again. With the registered decision every bit takes the
same choice, and either choice gives a code that stood on the pins at
edges 0 and 1. A flip-flop that goes metastable at edge 0 or 1 has a whole
CLK cycle (7.8 us) to settle before its value is used.

This holds for a change that settles on all seven pins within 6 us of the
first, with changes at least two CLK cycles (15.6 us) apart. The samples
are 7.8 us apart, so one such change cannot show the same mix at both
edges. Two changes one cycle apart, each landing on a sampling edge, could
otherwise make the two samples the same mix of bits. The first figure was
1 us, which a microcontroller that writes CF and C0 on two ports a few
microseconds apart cannot meet although the capture is safe for it.

The load moved from edge 1 to edge 2. RST is closed from edge 1 and AZ from
edge 0, so the arrays still switch while both hold their nodes. Edge 2 is
also the edge on which REXC returns to VREF, and the bottom plates of the
selected and idle reference units both end at VREF, so the load adds no
charge that the reset does not remove before AZ opens at edge 6.

Period 1 opens the wake-up pair. Its edge 0 is the wake edge, so it loads
the codes at its edge 2 like any other pair start. If the pins change
across its edges 0 and 1, the codes stay at 0, the value that OFF leaves,
and period 3 loads them. READY's first pair is then still whole.

The sequencer has 32 flip-flops, the limit: 24 as before and 8 for the
capture (code_early and code_match). Yosys maps code_early to seven
edfxtp_1 and code_match to a dfxtp_1. The SDC now lists the codes with ACT
and por_n as asynchronous inputs, bounded to 20 ns and without hold checks,
and the stock flow no longer adds hold buffers on them.

## 3 Check

The self-checking bench changes CF and C0 together 2 ns before and 2 ns
after each of the 32 edges of a pair (64 pairs, one change each), through
codes that flip every C0 bit (15 to 16) and change CF with C0. It then
changes them 2 ns after every edge of two pairs, which is faster than the
pins may change, and the codes must hold. For every pair from READY it
counts a failure when its two samples used different codes or a code other
than the last one that the pins held at both edges 0 and 1 of a pair's
first period (rows logic_code_pairs and logic_code_changes). The reset
bench checks the load edge and the deferral of a change between edges 0
and 1 on the RTL and on the routed netlist (`make logic-gates`).
tests/test_readout_tb.py plants four faults of the capture in copies of the
RTL (a load in every period, the pins taken at edge 1, no agreement check,
the pins loaded at edge 2) and each makes code_pair_failures non-zero.
