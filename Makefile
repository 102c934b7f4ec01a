# JURAM

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 3
# Eight simulations at once on eight cores took about half as long again as each alone, so
# signoff runs at most four at a time; a 2-core machine runs two.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && echo 4 || echo $$n)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all array layout rules cosim flow sim test pytest signoff pending regress crossings sweeps leakage-sweep failure-sweep retention-sweep plots timing-diagram retention-diagram clean

all: array cosim layout

# netlist and checkerboard state typed out by their script
array: build/spice/juram_array.sp build/spice/juram_array64.sp
build/spice/juram_array.sp: scripts/make_array.py
	mkdir -p build/spice
	$(PYTHON) scripts/make_array.py $@ --state build/spice/sleep_state.inc xmacro.xarray \
	  --state build/spice/sleep_split_state.inc xarray \
	  --nodeset build/spice/retention_state.inc xmacro.xarray \
	  --nodeset build/spice/retention_split_state.inc xarray \
	  --held build/spice/held_state.inc xmacro.xarray

# tall array of the 64-word bank
build/spice/juram_array64.sp: scripts/make_array.py
	mkdir -p build/spice
	$(PYTHON) scripts/make_array.py $@ --rows 64 --held build/spice/held64_state.inc xmacro.xarray \
	  --nodeset build/spice/retention64_state.inc xmacro.xarray \
	  --nodeset build/spice/retention64_split_state.inc xarray

# drawn array, from the cell's sizes in its netlist
layout: build/layout/juram_array.gds build/layout/juram_array64.gds
build/layout/juram_array.gds: layout/juram_array.py spice/juram_bitcell.sp
	$(PYTHON) layout/juram_array.py --cell spice/juram_bitcell.sp --output $@
build/layout/juram_array64.gds: layout/juram_array.py spice/juram_bitcell.sp
	$(PYTHON) layout/juram_array.py --rows 64 --cell spice/juram_bitcell.sp --output $@

# own measure of LU.b and the wide-metal rules on the drawn array
rules: layout
	$(PYTHON) layout/rules.py --strict build/layout/juram_array.gds
	$(PYTHON) layout/rules.py --strict build/layout/juram_array64.gds

# co-simulated sequencer and pattern, one build per run
COSIM_SOURCES := tb/juram_pattern.sv rtl/juram_seq.sv
COSIM_RUNS := full corner access power wake sleep
COSIM64_RUNS := corner access power wake

cosim: $(COSIM_RUNS:%=build/cosim/pattern_%.vvp) $(COSIM64_RUNS:%=build/cosim/pattern64_%.vvp)

$(COSIM_RUNS:%=build/cosim/pattern_%.vvp): build/cosim/pattern_%.vvp: $(COSIM_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s juram_pattern -Pjuram_pattern.RUN='"$*"' -o $@ $(COSIM_SOURCES)

# the same runs on the 64-word bank, with a 6-bit address
$(COSIM64_RUNS:%=build/cosim/pattern64_%.vvp): build/cosim/pattern64_%.vvp: $(COSIM_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s juram_pattern -Pjuram_pattern.RUN='"$*"' -Pjuram_pattern.WORDS=64 -o $@ $(COSIM_SOURCES)

# sequencer through the stock flow, and the co-simulation's delays from its routed result
flow:
	flow/run_flow.sh --write-delays tb/seq_delays.inc

# full pattern test at tt
sim: all
	$(SIGNOFF) sim signoff/juram.toml pattern_full --corner tt

test: all pytest rules signoff pending

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

# the 64-word bank whole: the CI rows of signoff/juram64.toml and the co-simulated rows that CI
# cannot hold, with the log kept in build/regress/
regress: all
	@mkdir -p build/regress
	@echo "== signoff run regress/juram64.toml"
	$(SIGNOFF) run -j $(SIGNOFF_JOBS) regress/juram64.toml > build/regress/juram64.log 2>&1; \
	  status=$$?; cat build/regress/juram64.log; exit $$status

# each block's shortest bench at the crossings that the corners leave out, outside CI
crossings: all
	JOBS=$(JOBS) scripts/crossings.sh

# sweeps too long for CI, recorded in doc/
sweeps: leakage-sweep failure-sweep retention-sweep

# held-cell leakage per bit against temperature, every corner at its own supply
leakage-sweep:
	$(PYTHON) scripts/leakage_vs_temperature.py --workdir build/model_sweeps \
	  --table doc/leakage_vs_temperature.md --plot doc/leakage_vs_temperature.png

# failure probability and cell margins against supply, every corner, both temperature ends
failure-sweep:
	$(PYTHON) scripts/failure_sweep.py --jobs $(JOBS)

# whole macro's retention current against temperature, every corner at both supply ends
retention-sweep: all
	$(PYTHON) scripts/retention_vs_temperature.py --jobs $(JOBS)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# datasheet curves, from the last runs under build/signoff
plots: timing-diagram retention-diagram
	$(PYTHON) scripts/plot_cell_leakage.py build/signoff/juram.sim.cell_leakage/spec/cell_leakage/ff/run.log doc/cell_leakage.png

# retention entry and wake-up, from the wake_cycle bench at tt
retention-diagram: all
	$(SIGNOFF) sim signoff/juram.toml wake_cycle --corner tt --samples 0
	$(PYTHON) scripts/plot_retention.py build/signoff/juram.sim.wake_cycle/spec/wake_cycle/tt/retention_cycle.txt \
	  doc/retention_timing.png --stamp $$(date +%F)

# one write and one read through the sequencer in Icarus, with the measured read access
timing-diagram:
	$(PYTHON) scripts/plot_timing.py --workdir build/timing --output doc/timing.png

clean:
	rm -rf build
