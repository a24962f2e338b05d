#!/usr/bin/env bash
# Sequencer testbench and reset test
set -euo pipefail

work=${SIGNOFF_DIR:-build/sequencer}/sequencer_bench
rm -rf "$work"
mkdir -p "$work"

# Print a figure line from a log, and fail unless exactly one is there
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -cE "^$name = [0-9]+$" "$log" || true)
    if [ "$lines" -ne 1 ]; then
        echo "sequencer: $log holds $lines lines of $name" >&2
        exit 1
    fi
    grep -E "^$name = [0-9]+$" "$log"
}

# Build the Verilator testbench
echo "sequencer: building the Verilator testbench" >&2
if ! verilator --binary --timing --no-sched-zero-delay --timescale 1ns/1ps --build-jobs 2 \
        --top-module railsc_seq_tb --Mdir "$work/verilator" -o railsc_seq_tb \
        rtl/railsc_seq.sv bench/seq/railsc_seq_tb.sv > "$work/verilator_build.log" 2>&1; then
    tail -n 30 "$work/verilator_build.log" >&2
    echo "sequencer: Verilator build failed" >&2
    exit 1
fi

# Run it, with its progress on stderr
echo "sequencer: running the Verilator testbench" >&2
"$work/verilator/railsc_seq_tb" 2>&1 | tee "$work/verilator_run.log" | { grep -v -E "^failures = " >&2 || true; }
figure failures "$work/verilator_run.log"

# Build and run the reset test in Icarus
echo "sequencer: running the reset test in Icarus" >&2
if ! iverilog -g2012 -o "$work/railsc_seq_reset_tb.vvp" -s railsc_seq_reset_tb \
        rtl/railsc_seq.sv bench/seq/railsc_seq_reset_tb.sv > "$work/iverilog_build.log" 2>&1; then
    cat "$work/iverilog_build.log" >&2
    echo "sequencer: Icarus build failed" >&2
    exit 1
fi
vvp -n "$work/railsc_seq_reset_tb.vvp" 2>&1 | tee "$work/iverilog_run.log" | { grep -v -E "^unknown_outputs = " >&2 || true; }
figure unknown_outputs "$work/iverilog_run.log"
