#!/usr/bin/env bash
# ============================================================================
# run.sh                   Sequencer through the stock flow to a routed block
# ============================================================================
# Usage: flow/run.sh [ORFS target ...] from any folder. The default target
# is finish.

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow

test -f "$flow_home/Makefile" || { echo "no stock flow in $flow_home"; exit 1; }
mkdir -p "$work"

# ORFS keeps results, logs, reports and objects under WORK_HOME. Its
# Makefile is not safe under a parallel parent make, whose job server would
# reach it through MAKEFLAGS, so it runs serially and NUM_CORES sets its
# threads.
unset MAKEFLAGS MFLAGS
make -j1 -C "$flow_home" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" \
    PROJECT_ROOT="$root" \
    WORK_HOME="$work" \
    PDK_ROOT="${PDK_ROOT:-/opt/pdk}" \
    NUM_CORES="${NUM_CORES:-2}" \
    "${@:-finish}"
