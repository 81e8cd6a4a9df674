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

# Build and run one testbench, then take its result line into $result
# The bench's own result line is printed under the bench's name, because only the totals at the
# end may start with the name of a figure.
run_bench() {
    local name="$1"
    local pattern="$2"
    local plusarg="$3"
    shift 3
    local log="$build/$name.log"
    local status=0

    echo "ctrl_check: building $name"
    "$iverilog" -g2012 -Wall -Wno-timescale -s "$name" -o "$build/$name.vvp" \
        "$root/tb/$name.sv" "$@"

    echo "ctrl_check: running $name"
    "$vvp" -n "$build/$name.vvp" ${plusarg:+"$plusarg"} > "$log" || status=$?
    sed -E "s/^($pattern) = /$name \\1 = /" "$log"

    if [ "$status" -ne 0 ]; then
        echo "ctrl_check: $name exited with status $status" >&2
        exit 1
    fi
    if ! grep -Eq "^$pattern = [0-9]+$" "$log"; then
        echo "ctrl_check: $name printed no '$pattern' line" >&2
        exit 1
    fi
    if [ "$(grep -Ec "^$pattern = " "$log")" -ne 1 ]; then
        echo "ctrl_check: $name printed more than one '$pattern' line" >&2
        exit 1
    fi
    result="$(sed -nE "s/^$pattern = ([0-9]+)$/\\1/p" "$log")"
}

# Run the sequence benches, then the reset bench
run_bench ctrl_tb failures "" "$root/rtl/ctrl.sv"
failures="$result"

run_bench model_ctrl_tb failures "+params=$root/tb/model_params_tt.txt" \
    "$root/model/dither_model.sv" "$root/model/osc_model.sv" "$root/rtl/ctrl.sv"
failures=$((failures + result))

run_bench ctrl_reset_tb unknown_outputs "" "$root/rtl/ctrl.sv"
unknown="$result"

# Report the totals
echo "ctrl_check: three testbenches ran"
echo "failures = $failures"
echo "unknown_outputs = $unknown"
