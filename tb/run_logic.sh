#!/usr/bin/env bash
# Icarus benches of the sequencer, built from source in build/logic
set -u
cd "$(dirname "$0")/.."

build=build/logic
mkdir -p "$build"

# Compile and run one bench, then print its figure, which must be the last
# figure line of its log. Anything missing is a failure, never a zero.
run_bench() {
    local bench=$1 figure=$2 line
    rm -f "$build/$bench.vvp" "$build/$bench.log"
    if ! iverilog -g2012 -Wall -s "$bench" -o "$build/$bench.vvp" \
            rtl/sequencer.sv "tb/$bench.sv" >"$build/$bench.compile.log" 2>&1; then
        echo "$bench: compile failed, see $build/$bench.compile.log" >&2
        return 1
    fi
    if ! vvp -n "$build/$bench.vvp" >"$build/$bench.log" 2>&1; then
        echo "$bench: run failed, see $build/$bench.log" >&2
        return 1
    fi
    line=$(grep -E '^[a-z_]+ = ' "$build/$bench.log" | tail -n 1)
    if ! [[ $line =~ ^$figure\ =\ [0-9]+$ ]]; then
        echo "$bench: no '$figure = N' line at the end of $build/$bench.log" >&2
        return 1
    fi
    echo "$line"
}

status=0

# d_cosim top, compiled only
if ! iverilog -g2012 -Wall -s sequencer_cosim -o "$build/sequencer_cosim.vvp" \
        rtl/sequencer.sv tb/sequencer_cosim.sv >"$build/sequencer_cosim.compile.log" 2>&1; then
    echo "sequencer_cosim: compile failed, see $build/sequencer_cosim.compile.log" >&2
    status=1
fi

run_bench sequencer_tb failures || status=1
run_bench reset_tb reset_unknowns || status=1
exit $status
