#!/usr/bin/env bash
# Dither controller testbenches

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
build="$root/build/ctrl"
iverilog="${IVERILOG:-iverilog}"
vvp="${VVP:-vvp}"

# Check the tools
for tool in "$iverilog" "$vvp"; do
    if ! command -v "$tool" > /dev/null; then
        echo "ctrl_check: $tool not found" >&2
        exit 1
    fi
done

mkdir -p "$build"

# Build and run one testbench, then demand its result line
run_bench() {
    local name="$1"
    local pattern="$2"
    local log="$build/$name.log"

    echo "ctrl_check: building $name"
    "$iverilog" -g2012 -Wall -Wno-timescale -s "$name" -o "$build/$name.vvp" \
        "$root/tb/$name.sv" "$root/rtl/ctrl.sv"

    echo "ctrl_check: running $name"
    "$vvp" -n "$build/$name.vvp" > "$log"
    cat "$log"

    if ! grep -Eq "^$pattern = [0-9]+$" "$log"; then
        echo "ctrl_check: $name printed no '$pattern' line" >&2
        exit 1
    fi
    if [ "$(grep -Ec "^$pattern = " "$log")" -ne 1 ]; then
        echo "ctrl_check: $name printed more than one '$pattern' line" >&2
        exit 1
    fi
}

run_bench ctrl_tb failures
run_bench ctrl_reset_tb unknown_outputs

echo "ctrl_check: both testbenches ran"
