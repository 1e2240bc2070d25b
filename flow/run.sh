#!/usr/bin/env bash
# Runs por_seq through the stock OpenROAD-flow-scripts flow on sky130hd (flow/config.mk,
# flow/por_seq.sdc), then times the routed result at the slow and fast corners with the 5%
# derate (flow/sta.tcl). Nothing of ORFS is copied: the flow runs from $FLOW_HOME and writes
# only under WORKDIR.
#   usage: flow/run.sh WORKDIR
# Leaves WORKDIR/orfs (the flow's results, reports, logs), WORKDIR/flow.log and
# WORKDIR/sta.log. The flow's `make lvs` is not run: it fails as installed.
set -euo pipefail
[ $# -eq 1 ] || { echo "usage: $0 WORKDIR" >&2; exit 2; }
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make openroad yosys klayout; do
  command -v "$tool" >/dev/null || { echo "flow: $tool not found" >&2; exit 2; }
done

export NG_ROOT=$root
export NG_SDC=$root/flow/por_seq.sdc
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" NUM_CORES=2)
# a fresh run every time: the flow's make would otherwise keep results of older sources
rm -rf "$work/orfs"
"${orfs[@]}" finish > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; echo "flow: ORFS failed, see $work/flow.log" >&2; exit 1; }

results=$work/orfs/results/sky130hd/por_seq/base
export NG_RESULTS=$results
# the corners' Liberty files as flow/config.mk names them
libs() { "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p"; }
SLOW_LIB_FILES=$(libs SLOW_LIB_FILES)
FAST_LIB_FILES=$(libs FAST_LIB_FILES)
[ -n "$SLOW_LIB_FILES" ] && [ -n "$FAST_LIB_FILES" ] || { echo "flow: no corner Liberty in flow/config.mk" >&2; exit 1; }
export SLOW_LIB_FILES FAST_LIB_FILES
openroad -no_init -exit "$root/flow/sta.tcl" > "$work/sta.log" 2>&1 || { tail -30 "$work/sta.log" >&2; echo "flow: timing failed, see $work/sta.log" >&2; exit 1; }
