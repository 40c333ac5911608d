# ============================================================================
# Makefile  Build, channel runs and sign-off of the column front end
# ============================================================================
SIGNOFF_CONFIG := signoff/frontend.toml
SIGNOFF_CONFIGS := $(filter-out %.limits.toml %.cells.toml,$(wildcard signoff/*.toml))
CHANNEL_BENCHES := transfer wakeup noise stability offset startup
PYTHON ?= python3
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all rtl flow sequencer-cells layout layout-plot channel array array-equal lag zero-cause edge-charge linearity plots signoff unit test crossings crossing_cases clean FORCE

all: rtl flow layout

# ----------------------------------------------------------------------------
# Sequencer for d_cosim
# ----------------------------------------------------------------------------
# rtl/sequencer.f lists the sequencer's sources for every Icarus run.
build/rtl/sequencer.vvp: rtl/sequencer.f rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -c rtl/sequencer.f rtl/sequencer_cosim.sv

rtl: build/rtl/sequencer.vvp

# ----------------------------------------------------------------------------
# Routed sequencer, stock flow
# ----------------------------------------------------------------------------
FLOW_SOURCES := rtl/sequencer.sv $(filter-out flow/cells.sh,$(wildcard flow/*.sh flow/*.mk flow/*.sdc flow/*.tcl flow/*.py))

build/flow/sequencer.cdl: $(FLOW_SOURCES)
	flow/run.sh

# The kit cells of the routed netlist, which the channel's configuration
# lists so that they are simulated from their extracted layouts. signoff
# compares the committed list with this one; sequencer-cells renews it.
build/flow/sequencer.cells.toml: build/flow/sequencer.cdl flow/cells.sh
	flow/cells.sh $< > $@

sequencer-cells: build/flow/sequencer.cells.toml
	cp $< signoff/sequencer.cells.toml

flow: build/flow/sequencer.cdl build/flow/sequencer.cells.toml

# ----------------------------------------------------------------------------
# Drawn blocks
# ----------------------------------------------------------------------------
# Each block script sources layout/ota.tcl and layout/draw.tcl, so the
# shared cell and primitives rebuild every block.
LAYOUT_BLOCKS := integrator readout sample_hold bias
LAYOUT_SHARED := layout/draw.tcl layout/ota.tcl

build/layout/%.gds: layout/%.tcl $(LAYOUT_SHARED)
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../layout/$*.tcl > $*.log 2>&1 \
	  || { tail -n 20 $*.log; exit 1; }
	test -s $@

layout: $(LAYOUT_BLOCKS:%=build/layout/%.gds)

# The committed pictures are remade from the built layouts with this target.
layout-plot: layout
	set -e; for block in $(LAYOUT_BLOCKS); do \
	  $(PYTHON_KLAYOUT) layout/plot_layout.py build/layout/$$block.gds doc/figures/$${block}_layout.png 900; \
	done

# ----------------------------------------------------------------------------
# Channel at the typical corner
# ----------------------------------------------------------------------------
# The benches run side by side, one thread each, and the offset bench runs
# its nominal sample only. The transfer run is the longest.
CHANNEL_DIR := build/channel

channel: rtl layout
	rm -rf $(CHANNEL_DIR)
	mkdir -p $(CHANNEL_DIR)
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -k -j$(words $(CHANNEL_BENCHES)) \
	  $(CHANNEL_BENCHES:%=$(CHANNEL_DIR)/%.txt); status=$$?; \
	for bench in $(CHANNEL_BENCHES); do \
	  grep -h "^$$bench tt\|^row " $(CHANNEL_DIR)/$$bench.txt || echo "$$bench: no figures"; \
	done; \
	echo "channel wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

$(CHANNEL_DIR)/%.txt: FORCE
	@signoff sim $(SIGNOFF_CONFIG) $* --corner tt --samples 0 -j 1 --out $(CHANNEL_DIR)/runs/$* \
	  > $@ 2>&1 || { cat $@; echo "channel bench $* failed" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Array at the typical corner
# ----------------------------------------------------------------------------
# The transfer bench runs its two mismatch samples and the start-up bench
# its one run beside them, one thread each.
ARRAY_CONFIG  := signoff/array.toml
ARRAY_BENCHES := array_transfer array_startup
ARRAY_DIR     := build/array

array: rtl layout
	rm -rf $(ARRAY_DIR)
	mkdir -p $(ARRAY_DIR)
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -k -j$(words $(ARRAY_BENCHES)) \
	  $(ARRAY_BENCHES:%=$(ARRAY_DIR)/%.txt); status=$$?; \
	for bench in $(ARRAY_BENCHES); do \
	  grep -h "^$$bench tt\|^row " $(ARRAY_DIR)/$$bench.txt || echo "$$bench: no figures"; \
	done; \
	echo "array wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

$(ARRAY_DIR)/%.txt: FORCE
	@signoff sim $(ARRAY_CONFIG) $* --corner tt -j 2 --out $(ARRAY_DIR)/runs/$* \
	  > $@ 2>&1 || { cat $@; echo "array bench $* failed" >&2; exit 1; }

# Frames 2 and 3 at equal inputs, outside CI. Their difference is what the
# time step leaves in the crosstalk figure.
array-equal: rtl layout
	signoff sim array_equal/array_equal.toml array_equal --corner tt -j 2 \
	  --out $(ARRAY_DIR)/equal

# ----------------------------------------------------------------------------
# Crossings of the ranges, outside CI
# ----------------------------------------------------------------------------
CROSSINGS_CONFIG  := crossings/crossings.toml
CROSSING_CORNERS  := slow_high_supply fast_low_supply slow_low_rc fast_high_rc
CROSSING_BENCHES  := startup stability offset
CROSSING_CASES    := transfer.fast_low_supply \
                     $(foreach corner,$(CROSSING_CORNERS),$(addsuffix .$(corner),$(CROSSING_BENCHES)))
CROSSING_JOBS     := 4
CROSSINGS_RUN     := build/crossings/run.txt
CROSSINGS_TABLES  := doc/crossings_figures.rst

# The cases run in a sub-make so that no more than four ngspice runs share
# the machine, whatever -j the caller gives, and -k lets every case run
# before a failed one stops the target. The transfer case is the longest and
# goes first. The second line of times is the CPU time of every case, so it
# must run in the recipe's own shell and not in a pipe.
crossings: rtl layout
	rm -rf build/crossings
	mkdir -p build/crossings
	@start=$$(date +%s); \
	echo "commit  $$(git describe --always --dirty)" > $(CROSSINGS_RUN); \
	echo "started $$(date -u '+%Y-%m-%d %H:%M UTC')" >> $(CROSSINGS_RUN); \
	$(MAKE) --no-print-directory -k -j$(CROSSING_JOBS) crossing_cases; status=$$?; \
	echo "wall    $$(( $$(date +%s) - start )) s" >> $(CROSSINGS_RUN); \
	times >> $(CROSSINGS_RUN); \
	cat $(CROSSINGS_RUN); \
	[ $$status -eq 0 ] || exit $$status; \
	$(PYTHON) crossings/tables.py --run $(CROSSINGS_RUN) --out $(CROSSINGS_TABLES) \
	  $(sort $(CROSSING_CASES:%=build/crossings/%.txt))

crossing_cases: $(CROSSING_CASES:%=build/crossings/%.txt)

# One case is BENCH.CORNER. A missed row is a result and is kept, so a case
# fails only when signoff cannot run it or a run gives no figures.
build/crossings/%.txt: FORCE
	@signoff sim $(CROSSINGS_CONFIG) $(basename $*) --corner $(patsubst .%,%,$(suffix $*)) \
	  --samples 0 -j 1 --out build/crossings/runs/$* > $@ 2>&1; status=$$?; \
	cat $@; \
	if [ $$status -ne 0 ] && { ! grep -q '^row ' $@ || grep -q 'not measured' $@; }; then \
	  echo "crossing $* did not run" >&2; exit 1; \
	fi

FORCE:

# ----------------------------------------------------------------------------
# Frame-to-frame lag, outside CI
# ----------------------------------------------------------------------------
# A 0 nA frame after a 10 nA frame against one after a 0 nA frame, at the
# three sign-off corners side by side.
LAG_CONFIG  := lag/lag.toml
LAG_CORNERS := tt slow fast

lag: rtl layout
	rm -rf build/lag
	mkdir -p build/lag
	@$(MAKE) --no-print-directory -k -j$(words $(LAG_CORNERS)) $(LAG_CORNERS:%=build/lag/%.txt); status=$$?; \
	grep -h '^lag ' $(LAG_CORNERS:%=build/lag/%.txt); \
	exit $$status

build/lag/%.txt: FORCE
	@signoff sim $(LAG_CONFIG) lag --corner $* --samples 0 -j 1 --out build/lag/runs/$* \
	  > $@ 2>&1 || { cat $@; echo "lag run $* failed" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Zero-input output by drawn block, outside CI
# ----------------------------------------------------------------------------
# The integrator alone drawn, the readout alone drawn and every block drawn,
# at tt with no mismatch sample, two runs at a time. The bias and the
# sample-and-hold are extracted in all three.
ZERO_CASES := integrator_drawn readout_drawn drawn

zero-cause: rtl layout
	rm -rf build/zero
	mkdir -p build/zero
	@$(MAKE) --no-print-directory -k -j2 $(ZERO_CASES:%=build/zero/%.txt); status=$$?; \
	for case in $(ZERO_CASES); do \
	  echo "$$case: $$(grep -h '^zero tt' build/zero/$$case.txt)"; \
	done; \
	exit $$status

build/zero/%.txt: FORCE
	@signoff sim zero/$*.toml zero --corner tt --samples 0 -j 1 --out build/zero/runs/$* \
	  > $@ 2>&1 || { cat $@; echo "zero run $* failed" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Off-switch leakage at the ro_out edges, fast corner
# ----------------------------------------------------------------------------
# Kept out of signoff/ so that CI does not run it at every corner. Every
# block is simulated from its extracted layout, and the deck reads the off
# switches' currents from replicas, because extracted devices are renumbered.
edge-charge: rtl layout
	signoff sim edge/edge.toml edge_charge --corner fast -j 1 --out build/edge

# ----------------------------------------------------------------------------
# Model linearity record and wake cycles, outside CI
# ----------------------------------------------------------------------------
# The model takes its parameters from a model bench run at tt, and the
# transfer run beside it gives the transistors' six-level figures.
LINEARITY_DIR := build/linearity
LINEARITY     := $(LINEARITY_DIR)/linearity.txt

linearity: rtl layout
	signoff sim $(SIGNOFF_CONFIG) model --corner tt -j 1 --out $(LINEARITY_DIR)/model
	signoff sim $(SIGNOFF_CONFIG) transfer --corner tt --samples 0 -j 1 --out $(LINEARITY_DIR)/transfer
	$(PYTHON) benches/model.py linearity $(LINEARITY_DIR)/model/spec/model/tt $(LINEARITY) \
	  $(LINEARITY_DIR)/transfer/spec/transfer/tt
	cat $(LINEARITY)

# ----------------------------------------------------------------------------
# Datasheet plots, outside CI
# ----------------------------------------------------------------------------
# Made from the waveforms of the last sign-off run and the model record of
# the last linearity run; the datasheet names the runs.
PLOT_TRANSFER_RUN ?= build/signoff/frontend
PLOT_WAKEUP_RUN   ?= build/signoff/frontend
PLOT_ARRAY_RUN    ?= build/signoff/array

plots:
	$(PYTHON) doc/plot_figures.py $(PLOT_TRANSFER_RUN) $(PLOT_WAKEUP_RUN) doc/figures \
	  $(LINEARITY_DIR)/linearity_record.txt
	$(PYTHON) doc/plot_array.py $(PLOT_ARRAY_RUN) doc/figures

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------
# The configurations run side by side. The array's transfer runs are the
# longest and need no flow, so they start with the drawn blocks while the
# flow runs. The channel and the array's power-down run wait for the routed
# sequencer. The channel's active run is its longest and its supply rows come
# first in the locked order, so the channel gets every core. signoff run
# exits 0 on PASS and OPEN, and every verdict line is checked once all have
# finished.
SIGNOFF_NAMES := $(notdir $(SIGNOFF_CONFIGS:.toml=))
signoff_jobs   = $(if $(filter frontend,$(1)),8,$(if $(filter array,$(1)),7,2))

signoff: rtl layout
	mkdir -p build
	@$(MAKE) --no-print-directory -k -j$(words $(SIGNOFF_NAMES)) \
	  $(SIGNOFF_NAMES:%=build/signoff-%.log); status=$$?; \
	for name in $(SIGNOFF_NAMES); do \
	  echo "==== signoff run signoff/$$name.toml ($$(cat build/signoff-$$name.time 2>/dev/null || echo 'not run'))"; \
	  cat build/signoff-$$name.log 2>/dev/null; \
	done; \
	echo "Pending rows (signoff/pending):"; \
	grep -v '^\s*\(#\|$$\)' signoff/pending || true; \
	[ $$status -eq 0 ] || exit $$status; \
	for name in $(SIGNOFF_NAMES); do \
	  tail -n 1 build/signoff-$$name.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' \
	    || { echo "signoff $$name: no PASS or OPEN verdict"; exit 1; }; \
	done

build/signoff-frontend.log build/signoff-array_power_down.log: build/flow/sequencer.cdl build/flow/sequencer.cells.toml

build/signoff-%.log: FORCE
	@echo "signoff run signoff/$*.toml started"
	@start=$$(date +%s); \
	signoff run -j $(call signoff_jobs,$*) signoff/$*.toml > $@ 2>&1; status=$$?; \
	echo "$$(( $$(date +%s) - start )) s" > build/signoff-$*.time; \
	exit $$status

unit:
	$(PYTHON) -m pytest -q tests

# The project's own tests run beside the sign-off.
test:
	$(MAKE) --no-print-directory --output-sync=target -j2 signoff unit

clean:
	rm -rf build
