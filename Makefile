# Railsc build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(HD_LIB)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(HD_LIB)/spice/sky130_fd_sc_hd.spice
VLNGGEN := $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen
PYTHON ?= python3
RTL := rtl/railsc_seq.sv rtl/railsc_seq_cosim.sv

.PHONY: all cosim synth main test check setup clean

all: cosim synth

cosim: build/cosim/railsc_seq_cosim.so

synth: build/synth/railsc_seq.spice

# Verilator model of the sequencer for d_cosim
build/cosim/railsc_seq_cosim.so: $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b $(VLNGGEN) -- --top-module railsc_seq_cosim \
	    $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	test -f build/cosim/.so || (cat build/cosim/vlnggen.log; false)
	mv build/cosim/.so $@

# Gate-level sequencer on kit cells for the supply-current benches
build/synth/railsc_seq.json: rtl/railsc_seq.sv scripts/synth_seq.tcl
	mkdir -p build/synth
	TMPDIR=/tmp LIBERTY=$(LIBERTY) yosys -q -l build/synth/yosys.log -c scripts/synth_seq.tcl

build/synth/railsc_seq.spice: build/synth/railsc_seq.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $(CELL_SPICE) $@

# One whole-circuit run at tt with a plot of wake and regulation
main: all
	$(PYTHON) -m railsc.main

setup:
	bash scripts/setup.sh

test:
	$(PYTHON) -m pytest -q tests

# Unit tests, then signoff run on every configuration in signoff/
check: all
	bash scripts/check.sh

clean:
	rm -rf build
