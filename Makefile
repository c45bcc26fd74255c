# =============================================================================
# Makefile
# Builds netlists and logic, runs benches and tests
# =============================================================================

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
SIGNOFF  ?= signoff

# The machine default names another kit, so the IHP kit is set here.
export PDK := ihp-sg13g2
export PDK_ROOT

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   := signoff/aldtick.toml

CELLS    := aldtick_bias aldtick_trim_dac aldtick_mirror aldtick_ring \
            aldtick_edges aldtick_enable aldtick_level_shifter
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN    := aldtick_ring aldtick_edges aldtick_trim_dac aldtick_mirror
LAYOUTS  := $(DRAWN:%=build/layout/%.gds)
BLOCKS   := aldtick_ring aldtick_trim_dac aldtick_mirror
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
COSIM    := build/rtl/aldtick_cal.vvp
MERGED   := build/extracted/aldtick_ring_merged.spice

.PHONY: all schematics netlists layout extracted layout-rules pngs rtl calibrate startup topology supply-terms crossings \
        model-records plots test pytest signoff clean

all: netlists layout extracted rtl

# -----------------------------------------------------------------------------
# Leaf cells
# -----------------------------------------------------------------------------
netlists: $(NETLISTS)

# The core sheets are regular arrays typed out by a script
schematics:
	$(PYTHON) xschem/write_core.py

# xschem exits 1 without a netlist where HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# -----------------------------------------------------------------------------
# Drawn core
# -----------------------------------------------------------------------------
layout: $(LAYOUTS)

# magic exits 0 when its script stops on an error, so the old GDS goes first
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# The clock's benches simulate the ring's extraction with its fingers merged,
# which keeps the extracted capacitance at a third of the device count
extracted: $(MERGED)

build/extracted/%_merged.spice: build/layout/%.gds build/xschem/%.spice
	$(SIGNOFF) extract signoff/aldtick_ring.toml $*
	$(PYTHON) -m aldtick.merge build/extracted/$*.spice $@

# Rules that the kit's deck leaves out or checks more loosely
layout-rules: layout
	for cell in $(DRAWN); do \
	  $(PYTHON) aldtick/layout_rules.py --strict build/layout/$$cell.gds || exit 1; \
	done

pngs: layout
	for cell in $(DRAWN); do \
	  klayout -zz -r layout/png.py -rd gds=build/layout/$$cell.gds -rd png=doc/layout_$$cell.png || exit 1; \
	done

# -----------------------------------------------------------------------------
# Calibration logic for d_cosim
# -----------------------------------------------------------------------------
rtl: $(COSIM)

$(COSIM): rtl/aldtick_cal.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------
calibrate: all
	$(SIGNOFF) sim $(CONFIG) calibrate --corner tt --samples 0

startup: all
	$(SIGNOFF) sim $(CONFIG) startup --corner tt

# Design runs outside CI
topology:
	bash bench/design/run_topology.sh build/design

supply-terms: all
	$(SIGNOFF) extract signoff/aldtick_ring.toml
	$(PYTHON) bench/design/supply_terms.py | tee build/design/supply_terms.txt

CROSSINGS := ff_hot_low tt_wcs_low tt_bcs_high ss_hot ff_cold

crossings: all
	@mkdir -p build/design
	for corner in $(CROSSINGS); do \
	  for bench in startup powerdown stage reach sequence; do \
	    $(SIGNOFF) sim bench/design/crossings.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done 2>&1 | tee build/design/crossings.txt
	$(SIGNOFF) sim $(CONFIG) reach --corner ss_cold --samples 8 2>&1 | tee -a build/design/crossings.txt
	$(SIGNOFF) sim $(CONFIG) reach --corner ff_hot --samples 8 2>&1 | tee -a build/design/crossings.txt

# Model fits at three processes and temperatures, then the records drawn
# from them (32-code linearity, calibrated error over a supply and
# temperature grid). Both outputs are committed.
MODEL_GRID := tt_cold tt_room tt_hot ss_cold ss_room ss_hot ff_cold ff_room ff_hot

model-records: all
	for corner in $(MODEL_GRID); do \
	  $(SIGNOFF) sim bench/design/model_grid.toml model_fit --corner $$corner --out build/model_grid/$$corner || exit 1; \
	done
	$(PYTHON) -m aldtick.records parameters build/model_grid
	$(PYTHON) -m aldtick.records records

# Datasheet curves from the bench folders of the last signoff run of the
# clock and from the model. The PNG files are committed with their script.
RUNS ?= build/signoff/aldtick/spec

plots: pngs
	$(PYTHON) doc/plots.py --runs $(RUNS)

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: pytest layout-rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration side by side, each into its own log; the logs are
# printed after all have ended, the drawn blocks first, then the whole clock.
# A run that leaves no exit code counts as failed.
SIGNOFF_LOGS := build/signoff-logs
signoff: all
	@rm -rf $(SIGNOFF_LOGS); mkdir -p $(SIGNOFF_LOGS); \
	for config in $(BLOCKS:%=signoff/%.toml) $(CONFIG); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; \
	    echo $$? > $(SIGNOFF_LOGS)/$$name.rc ) & \
	done; \
	wait; \
	echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | grep . || echo "none"; \
	status=0; \
	for config in $(BLOCKS:%=signoff/%.toml) $(CONFIG); do \
	  name=$$(basename $$config .toml); \
	  cat $(SIGNOFF_LOGS)/$$name.log; \
	  [ "$$(cat $(SIGNOFF_LOGS)/$$name.rc 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed"; status=1; }; \
	done; \
	exit $$status

clean:
	rm -rf build spec
