#!/usr/bin/env bash
# Runs the stock OpenROAD flow on the sequencer: flow/run.sh [BUILD_FOLDER] (default build/flow)
set -euo pipefail

flow_dir="$(cd "$(dirname "$0")" && pwd)"
mkdir -p "${1:-build/flow}"
build="$(cd "${1:-build/flow}" && pwd)"
# OpenROAD-flow-scripts where the machine image puts it, unless FLOW_HOME says otherwise
FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
if [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "no OpenROAD-flow-scripts Makefile under FLOW_HOME ($FLOW_HOME)" >&2
    exit 1
fi

# A stale run would leave reports that look like this one's
rm -rf "$build/work" "$build/results" "$build/logs" "$build/reports" "$build/objects"

# yosys-abc hangs with a long TMPDIR
cd "$build"
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow_dir/config.mk" \
    FLOW_VARIANT=base \
    WORK_HOME="$build/work" \
    RESULTS_DIR="$build/results" \
    LOG_DIR="$build/logs" \
    REPORTS_DIR="$build/reports" \
    OBJECTS_DIR="$build/objects" \
    NUM_CORES="${NUM_CORES:-2}" \
    OR_SEED=1 \
    finish > "$build/flow.log" 2>&1 || { tail -n 40 "$build/flow.log" >&2; exit 1; }

# Routing rules and antennas of the final layout
REPORTS_DIR="$build/reports" RESULTS_DIR="$build/results" \
    openroad -no_init -no_splash -exit "$flow_dir/final_rules.tcl" > "$build/logs/6_final_rules.log" 2>&1 \
    || { tail -n 20 "$build/logs/6_final_rules.log" >&2; exit 1; }
