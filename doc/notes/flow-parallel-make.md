# Stock Flow: Parallel Parent Make

## 1 Problem

The first `.ci/run` with the flow in the build stopped in `make -j8 all`
with "No rule to make target .../2_1_floorplan.sdc, needed by
.../2_floorplan.sdc" from the stock flow's Makefile. `make flow` alone had
run cleanly.

## 2 Cause

The parent make passes its job server through MAKEFLAGS, so the stock
flow's Makefile ran its steps in parallel, and its intermediate targets
are not written for that.

## 3 Fix

flow/run.sh clears MAKEFLAGS and MFLAGS and calls the stock flow with
`-j1`. NUM_CORES still sets the threads of each OpenROAD step. A clean
clone then built with `make -j8 all` in 84 s, and the next `.ci/run`
(run CI c851753) passed.
