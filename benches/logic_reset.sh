#!/usr/bin/env bash
# Calibration reset test in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."

command -v iverilog >/dev/null || { echo "logic_reset: iverilog is not installed" >&2; exit 1; }
build=build/logic_reset
mkdir -p "$build"

# Compile the testbench ahead of the design, which takes its timescale
echo "logic_reset: compiling"
iverilog -g2012 -Wall -Wno-timescale -o "$build/reset.vvp" \
    logic/calibration_reset_tb.sv logic/calibration.sv

# Run every reset case
echo "logic_reset: simulating"
vvp -n "$build/reset.vvp" | tee "$build/reset.log"
grep -q "^unknown_outputs = [0-9]" "$build/reset.log" || { echo "logic_reset: no figure" >&2; exit 1; }
