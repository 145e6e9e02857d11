PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out signoff/wip_%,$(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
DECKS := top transfer offset ripple hold droop kept power powerup capture
VENV := build/venv
PDK_ROOT ?= /opt/pdk
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all decks decks-check test check signoff layout pump-merged layout-plot pfd-plot corners stretch capture crossings clean

# Whole circuit at the typical corner: held outputs and span error
all: pump-merged
	$(SIGNOFF) sim signoff/ankjit.toml top --corner tt
	@grep -h '^sample' build/signoff/ankjit.sim.top/spec/top/tt/run.log

decks:
	$(PYTHON) benches/make_decks.py $(DECKS)

# The committed decks must be the generator's output
decks-check:
	@mkdir -p build/decks
	@cp benches/make_decks.py build/decks/
	@$(PYTHON) build/decks/make_decks.py $(DECKS)
	@for deck in $(DECKS); do cmp -s build/decks/$$deck.sp benches/$$deck.sp || \
	  { echo "benches/$$deck.sp differs from benches/make_decks.py's output"; exit 1; }; done
	@echo "decks match their generator"

$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest

test: $(VENV)/bin/pytest
	$(VENV)/bin/pytest -q tests

# Drawn blocks: GDS under build/layout, made by the scripts in layout/
layout:
	$(MAGIC) layout/sampler.tcl
	$(MAGIC) layout/pump.tcl
	$(MAGIC) layout/pfd.tcl

# The pump's extraction with each device's parallel fingers merged into one
# multiplied instance, as the schematic has them, for the whole-circuit runs
pump-merged: layout
	$(SIGNOFF) extract signoff/pump.toml pump
	@mkdir -p build/merged
	$(PYTHON) layout/merge.py build/extracted/pump.spice build/merged/pump.spice

# Pictures of the drawn blocks for the docs
layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py sampler
	$(KLAYOUT_PYTHON) layout/plot.py pump
	$(KLAYOUT_PYTHON) layout/plot.py pfd

pfd-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py pfd

signoff: pump-merged
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

check: decks-check test signoff

# Every bench at the three corners, one at a time, while designing
corners: pump-merged
	@for bench in top transfer offset ripple hold droop kept power stability sampler pump pfd; do \
	  for corner in tt slow fast; do $(SIGNOFF) sim signoff/ankjit.toml $$bench --corner $$corner; done; done

# Stretch rows (500 MHz clocks) at the slow and fast corners; CI prints them at tt only
stretch: pump-merged
	@for corner in slow fast; do for fine in 0 1; do \
	  $(SIGNOFF) sim signoff/ankjit.toml transfer --corner $$corner --at fine=$$fine --at tclk=2e-9; done; \
	  for bench in offset power; do $(SIGNOFF) sim signoff/ankjit.toml $$bench --corner $$corner --at tclk=2e-9; done; done

# Each block's shortest bench at the crossings of the specification's ranges,
# outside CI; doc/crossings.rst records the results
CROSSINGS := slow,fast_low,slow_rc_low,fast_rc_high
crossings: pump-merged
	@status=0; for bench in pfd pump sampler stability; do \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSINGS) || status=1; done; exit $$status

# Skews beyond the range at every corner, for the datasheet's capture range
capture: pump-merged
	@for corner in tt slow fast; do $(SIGNOFF) sim signoff/ankjit.toml capture --corner $$corner || exit 1; \
	  grep -h '^sample' build/signoff/ankjit.sim.capture/spec/capture/$$corner/run.log; done

clean:
	rm -rf build
