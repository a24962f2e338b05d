#!/usr/bin/env bash
# Sequencer through the OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
: "${FLOW_HOME:?must name the OpenROAD flow folder}"
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Start from a clean run, since make would keep stages older than a changed SDC
for folder in logs objects reports results; do
    rm -rf "$work/$folder/sky130hd/railsc_seq"
done

# Yosys's abc hangs with a long TMPDIR
export TMPDIR=/tmp

# Run every stage, then KLayout's DRC on the final GDS
echo "flow: railsc_seq into $work" >&2
start=$(date +%s)
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" --no-print-directory \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
        finish drc) > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s" >&2

# Check that the clock gate came through as drawn in the RTL
netlist="$work/results/sky130hd/railsc_seq/base/6_final.v"
if ! grep -q "sky130_fd_sc_hd__and3b_1 clock_gate " "$netlist"; then
    echo "flow: clock_gate is no longer sky130_fd_sc_hd__and3b_1 in $netlist" >&2
    exit 1
fi

# Read the figures
python3 scripts/flow_report.py "$work"
