#!/usr/bin/env bash
# Trim SAR RTL benches in Icarus
set -u

cd "$(dirname "$0")/.."
out=build/rtl
mkdir -p "$out"

status=0

# run_bench NAME FIGURE SOURCES...
run_bench() {
    local name=$1 figure=$2
    shift 2
    local log="$out/$name.log"

    if ! iverilog -g2012 -Wall -o "$out/$name.vvp" "$@" > "$log" 2>&1; then
        cat "$log" >&2
        echo "$name: compile failed" >&2
        status=1
        return
    fi
    if ! vvp -n "$out/$name.vvp" >> "$log" 2>&1; then
        cat "$log" >&2
        echo "$name: run failed" >&2
        status=1
        return
    fi

    # A bench that printed no figure has not passed, whatever it said.
    local line
    line=$(grep -E "^$figure = [0-9]+$" "$log" | tail -n 1)
    if [ -z "$line" ]; then
        cat "$log" >&2
        echo "$name: no $figure line" >&2
        status=1
        return
    fi
    grep -E '^(checks|runs|settle_min_ns|settle_max_ns|samples) = ' "$log"
    echo "$line"
}

run_bench trim_sar_tb failures rtl/trim_sar.sv tb/trim_sar_tb.sv
run_bench trim_sar_reset_tb unknown_outputs rtl/trim_sar.sv tb/trim_sar_reset_tb.sv

# Model for the ngspice d_cosim bench
if ! iverilog -g2012 -o "$out/trim_sar_cosim.vvp" rtl/trim_sar.sv rtl/trim_sar_cosim.sv; then
    echo "trim_sar_cosim: compile failed" >&2
    status=1
fi

exit $status
