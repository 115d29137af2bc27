#!/usr/bin/env bash
# Test controller flow
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
work="${1:?usage: flow/run.sh OUTPUT_DIR}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

# Keep yosys-abc's temporary path short, or abc hangs
export TMPDIR=/tmp

# Find the flow and the cores
export NUM_CORES="${NUM_CORES:-2}"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no OpenROAD flow in $FLOW_HOME" >&2; exit 1; }

# Run every stage to the final report
echo "flow: test_ctrl into $work on $NUM_CORES cores"
start=$(date +%s)
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
    NUM_CORES="$NUM_CORES" finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "flow: failed, see $work/flow.log" >&2
    exit 1
}
echo "flow: done in $(( $(date +%s) - start )) s"
