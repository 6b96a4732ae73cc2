#!/bin/bash
# armox_ctrl through the stock flow
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh OUTDIR" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
log=$out/flow.log
: "${FLOW_HOME:=/opt/orfs/flow}"

# Keep the calling make's flags out of the flow
unset MAKEFLAGS MAKELEVEL MFLAGS

export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}
export WORK_HOME=$out
export FLOW_VARIANT=base

# Start afresh, because make would keep stages older than a changed setting
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/runtime"
: > "$log"

# Keep the GUI's scratch in the run folder too
export XDG_RUNTIME_DIR=$out/runtime
mkdir -m 700 "$XDG_RUNTIME_DIR"

# Run the stages with their output in the log
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! (cd "$out" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/armox_ctrl.mk" \
            FLOW_HOME="$FLOW_HOME" "$stage") >> "$log" 2>&1; then
        echo "flow: $stage failed, see $log" >&2
        tail -20 "$log" >&2
        exit 1
    fi
done

# Print where the routed design is
results=$out/results/sky130hd/armox_ctrl/base
for file in 6_final.v 6_final.spef 6_final.odb; do
    if [ ! -s "$results/$file" ]; then
        echo "flow: $results/$file is missing" >&2
        exit 1
    fi
done
echo "netlist: $results/6_final.v"
echo "spef: $results/6_final.spef"
