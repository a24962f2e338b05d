#!/usr/bin/env bash
# Install what the build and the tests use
set -euo pipefail

# Debian packages for the Verilator build of the sequencer model
missing=()
for tool in make g++ patch; do
    command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: installing Debian packages for: ${missing[*]}"
    apt-get update -q
    apt-get install -y -q make g++ patch
fi

# Tools that come with the machine and cannot be installed from a registry
for tool in ngspice verilator iverilog vvp yosys openroad magic netgen klayout signoff; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is not on PATH; it comes with the machine's EDA image" >&2
        exit 1
    fi
done
if [ ! -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ]; then
    echo "setup: the OpenROAD flow is not under ${FLOW_HOME:-/opt/orfs/flow}" >&2
    exit 1
fi
if [ ! -d "${PDK_ROOT:-/opt/pdk}/sky130A" ]; then
    echo "setup: the sky130A kit is not under ${PDK_ROOT:-/opt/pdk}" >&2
    exit 1
fi

# Python packages of the measurements and the tests
echo "setup: installing Python packages"
python3 -m pip install -q --disable-pip-version-check -r requirements.txt
