# Railsc build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(HD_LIB)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(HD_LIB)/spice/sky130_fd_sc_hd.spice
VLNGGEN := $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen
PYTHON ?= python3
RTL := rtl/railsc_seq.sv rtl/railsc_seq_cosim.sv
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETGEN_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

.PHONY: all cosim synth main test check setup clean crossings layout layout-check layout-png datasheet

all: cosim synth layout layout-check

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

# Drawn blocks, one Magic script each
BLOCKS := railsc_stage railsc_comparator railsc_clkgen railsc_lightload railsc_softstart
layout: $(BLOCKS:%=build/layout/%.gds) build/layout/railsc_comparator_lvs.sp

build/layout/%.gds: layout/%.tcl layout/paint.tcl
	@echo "layout: drawing $*"
	@mkdir -p build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 || (cat build/layout/$*.log; false)
	@grep "^layout:" build/layout/$*.log
	@if grep -q "problems occurred" build/layout/$*.log; then grep -B2 "problems occurred" build/layout/$*.log; false; fi

# Comparator schematic for LVS, without the estimated wire loads that the
# whole circuit still simulates
build/layout/railsc_comparator_lvs.sp: spice/railsc_comparator.sp
	@mkdir -p build/layout
	grep -v '^CW' $< > $@

# LVS of a copy with the substrate cut under every n-device ring, so that a
# ring which reaches vss only through the substrate shows as an open. It is
# kept apart from layout, so that a planted layout fault still builds.
layout-check: build/layout/check/lvs.ok

build/layout/check/lvs.ok: layout/railsc_stage.tcl layout/paint.tcl spice/railsc_stage.sp
	@echo "layout-check: extracting the copy with cut substrate"
	@rm -rf build/layout/check && mkdir -p build/layout/check
	LAYOUT_CHECK=1 LAYOUT_OUT=build/layout/check $(MAGIC) layout/railsc_stage.tcl \
	    > build/layout/check/magic.log 2>&1 || (cat build/layout/check/magic.log; false)
	@echo "layout-check: netgen LVS against spice/railsc_stage.sp"
	cd build/layout/check && netgen -batch lvs "railsc_stage_check.spice railsc_stage_check" \
	    "../../../spice/railsc_stage.sp railsc_stage" $(NETGEN_SETUP) lvs.report > netgen.log 2>&1
	@if grep -q "Circuits match uniquely" build/layout/check/lvs.report; then \
	    echo "layout-check: LVS match"; touch $@; \
	else \
	    grep -A40 "Subcircuit summary" build/layout/check/lvs.report | tail -40; \
	    echo "layout-check: LVS mismatch, see build/layout/check/lvs.report"; false; \
	fi

# Pictures of the drawn blocks for the documents
layout-png: $(BLOCKS:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@

# Datasheet plots from a finished signoff run of signoff/railsc.toml
datasheet:
	$(PYTHON) scripts/datasheet_plots.py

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

# Block benches at the crossings of the ranges, outside CI
crossings: all
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build
