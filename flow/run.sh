#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run.sh  stock flow and per-corner timing of the sequencer
# ----------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{logs,objects,reports,results}

export FRITONE_ROOT=$root
export FLOW_RESULTS=$work/results/sky130hd/fritone_seq/base

orfs() {
    make -C "$FLOW_HOME" --no-print-directory \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

# Place and route
if ! orfs finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    exit 1
fi

# Sign-off timing, one corner a session
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    export CORNER_LIB=$(orfs "print-$variable" | sed -n "s/^$variable: //p")
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/timing.tcl" \
        > "$work/timing_$corner.rpt" 2>&1
done

cp "$work/reports/sky130hd/fritone_seq/base/5_route_drc.rpt" "$work/route_drc.rpt"
