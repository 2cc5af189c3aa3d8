# Sequencer: ACT Glitch Filter

## 1 Problem

A plain two-flip-flop synchroniser passes every ACT glitch that one CLK edge
happens to sample. A 2 us low pulse on ACT in RUN that straddled an edge would
take the sequencer to OFF and through a new wake-up, although it is far
shorter than a clock period.

## 2 Fix

A third flip-flop (act_last) holds the previous synchronised sample, and the
state changes only when act_sync and act_last agree. The metastable first
stage (act_meta) never feeds the state logic. The cost is one flip-flop. The
sequencer has 24 flip-flops without the code capture: 17 for the
synchroniser, state, tick counter and phase outputs, and 7 code registers.

## 3 Behaviour

The filter gives the following timing, counted in rising CLK edges from the
first edge after ACT changes.

| Event                                  | Edge                                |
|----------------------------------------|-------------------------------------|
| ACT rises, period 1 starts (edge 0)    | 4th                                 |
| ACT falls, BIASEN and READY drop       | 4th                                 |
| Glitch sampled by one edge             | no effect                           |
| Low pulse in RUN over two edges        | OFF on the 4th, period 1 on the 6th |
| Low pulse in RUN over three edges      | OFF on the 4th, period 1 on the 7th |
| High pulse in OFF over two edges       | period 1 on the 4th, OFF on the 6th |

A glitch shorter than one clock period (7.8 us) is therefore always ignored.
A glitch between one and two periods long is ignored only when it covers a
single edge. Ignoring every glitch shorter than two periods would need three
synchronised samples, one flip-flop more. The code capture (note
seq-code-capture.md) has since brought the sequencer to its limit of 32.
