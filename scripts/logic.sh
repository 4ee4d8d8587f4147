#!/bin/sh
# ----------------------------------------------------------------------
# logic.sh  band select bench and reset test in Icarus
# ----------------------------------------------------------------------
# usage: logic.sh, from the project's root; works in $SIGNOFF_DIR or build/logic

set -u
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# compile
iverilog -g2012 -I rtl -o "$work/logic_tb.vvp" \
    rtl/rostank_band_select.sv model/rostank_model.sv benches/logic_tb.sv || exit 1
iverilog -g2012 -I rtl -o "$work/logic_reset_tb.vvp" \
    rtl/rostank_band_select.sv benches/logic_reset_tb.sv || exit 1

# Icarus reports some run-time faults and still exits 0, so each log
# must also hold its figure once and no error.
run() {
    bench=$1
    figure=$2
    vvp -n "$work/$bench.vvp" >"$work/$bench.log" 2>&1
    status=$?
    cat "$work/$bench.log"
    if [ $status -ne 0 ]; then
        echo "$bench: vvp exited with $status" >&2
        exit 1
    fi
    if grep -q -e 'ERROR' -e 'FATAL' "$work/$bench.log"; then
        echo "$bench: the simulator reported an error" >&2
        exit 1
    fi
    if [ "$(grep -c "^$figure = [0-9][0-9]*\$" "$work/$bench.log")" -ne 1 ]; then
        echo "$bench: $figure is not printed once" >&2
        exit 1
    fi
}

run logic_tb failures
run logic_reset_tb reset_unknown_bits
