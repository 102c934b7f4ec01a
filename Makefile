# JURAM

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all array layout rules cosim sim test pytest signoff pending crossings plots clean

all: array cosim layout

# netlist and checkerboard state typed out by their script
array: build/spice/juram_array.sp
build/spice/juram_array.sp: scripts/make_array.py
	mkdir -p build/spice
	$(PYTHON) scripts/make_array.py $@ --state build/spice/sleep_state.inc xmacro.xarray \
	  --state build/spice/sleep_split_state.inc xarray

# drawn array, from the cell's sizes in its netlist
layout: build/layout/juram_array.gds
build/layout/juram_array.gds: layout/juram_array.py spice/juram_bitcell.sp
	$(PYTHON) layout/juram_array.py --cell spice/juram_bitcell.sp --output $@

# own measure of LU.b and the wide-metal rules on the drawn array
rules: layout
	$(PYTHON) layout/rules.py --strict build/layout/juram_array.gds

# co-simulated sequencer and pattern, one build per run
COSIM_SOURCES := tb/juram_pattern.sv rtl/juram_seq.sv
COSIM_RUNS := full corner access power

cosim: $(COSIM_RUNS:%=build/cosim/pattern_%.vvp)

$(COSIM_RUNS:%=build/cosim/pattern_%.vvp): build/cosim/pattern_%.vvp: $(COSIM_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s juram_pattern -Pjuram_pattern.RUN='"$*"' -o $@ $(COSIM_SOURCES)

# full pattern test at tt
sim: all
	$(SIGNOFF) sim signoff/juram.toml pattern_full --corner tt

test: all pytest rules signoff pending

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# each block's shortest bench at the crossings that the corners leave out, outside CI
crossings: all
	JOBS=$(JOBS) scripts/crossings.sh

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# datasheet curves, from the last runs under build/signoff
plots:
	$(PYTHON) scripts/plot_cell_leakage.py build/signoff/juram.sim.cell_leakage/spec/cell_leakage/ff/run.log doc/cell_leakage.png

clean:
	rm -rf build
