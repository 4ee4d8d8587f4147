#!/bin/sh
# ----------------------------------------------------------------------
# run.sh  band select through the stock OpenROAD flow on sky130hd
# ----------------------------------------------------------------------
# usage: flow/run.sh, from the project's root; works in $SIGNOFF_DIR or build/flow

set -eu
root=$(pwd)
work=$(mkdir -p "${SIGNOFF_DIR:-build/flow}" && cd "${SIGNOFF_DIR:-build/flow}" && pwd)
design=rostank_band_select

# a fresh run each time, on one thread
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
unset MAKEFLAGS MFLAGS MAKELEVEL
export PROJECT_ROOT="$root"
export TMPDIR=/tmp
export NUM_CORES=1

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    finish >"$work/flow.log" 2>&1 || {
    tail -40 "$work/flow.log"
    echo "the stock flow failed, log in $work/flow.log" >&2
    exit 1
}

# timing and antennas of the final layout, in the flow's own openroad
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    run RUN_SCRIPT="$root/flow/figures.tcl" RUN_LOG_NAME_STEM=figures \
    >"$work/figures.log" 2>&1 || {
    tail -20 "$work/figures.log"
    echo "the timing run failed, log in $work/figures.log" >&2
    exit 1
}

logs="$work/logs/sky130hd/$design/base"
reports="$work/reports/sky130hd/$design/base"
python3 "$root/scripts/flow_figures.py" \
    --timing "$reports/figures_timing.rpt" \
    --route-log "$logs/5_2_route.log" \
    --antenna-log "$logs/figures.log" \
    --cell-log "$logs/6_report.log"
