#!/usr/bin/env bash
# Stock OpenROAD flow of the sequencer into build/flow, then its figures
set -u
cd "$(dirname "$0")/.."
root=$PWD

: "${FLOW_HOME:?FLOW_HOME is not set}"
work=$root/build/flow
limit=${FLOW_MINUTES:-10}
cores=${NUM_CORES:-$(( $(nproc) < 4 ? $(nproc) : 4 ))}

# A fresh run each time, so no stale result is ever read
rm -rf "$work"
mkdir -p "$work"

echo "flow: running the stock flow into $work (log: $work/flow.log)" >&2
timeout "${limit}m" make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" \
    NUM_CORES="$cores" finish >"$work/flow.log" 2>&1
status=$?
if [ $status -eq 124 ]; then
    echo "flow: timed out after $limit minutes, see $work/flow.log" >&2
    exit 1
elif [ $status -ne 0 ]; then
    echo "flow: make failed with status $status, see $work/flow.log" >&2
    tail -n 20 "$work/flow.log" >&2
    exit 1
fi

results=$work/results/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base
platform=$FLOW_HOME/platforms/ihp-sg13g2

# Slow and fast corners on the final layout, with the flow's extracted parasitics
if ! ODB="$results/6_final.odb" SPEF="$results/6_final.spef" SDC="$root/flow/sequencer.sdc" \
        SLOW_LIB="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
        FAST_LIB="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
        timeout 120 openroad -no_init -exit "$root/flow/sta.tcl" >"$work/sta.log" 2>&1; then
    echo "flow: final timing failed, see $work/sta.log" >&2
    exit 1
fi

python3 "$root/flow/figures.py" --route-log "$logs/5_2_route.log" --sta-log "$work/sta.log"
