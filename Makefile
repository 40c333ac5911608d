# ============================================================================
# Makefile  Build, channel runs and sign-off of the column front end
# ============================================================================
SIGNOFF_CONFIG := signoff/frontend.toml
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHANNEL_BENCHES := transfer offset wakeup
PYTHON ?= python3
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all rtl layout layout-plot channel signoff unit test clean

all: rtl layout

# ----------------------------------------------------------------------------
# Sequencer for d_cosim
# ----------------------------------------------------------------------------
build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

rtl: build/rtl/sequencer.vvp

# ----------------------------------------------------------------------------
# Drawn integrator core
# ----------------------------------------------------------------------------
build/layout/integrator.gds: layout/integrator.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/integrator.tcl > magic.log 2>&1 \
	  || { tail -n 20 magic.log; exit 1; }
	test -s $@

layout: build/layout/integrator.gds

# The committed picture is remade from a built layout with this target.
layout-plot: layout
	$(PYTHON_KLAYOUT) layout/plot_layout.py build/layout/integrator.gds doc/figures/integrator_layout.png 900

# ----------------------------------------------------------------------------
# Channel at the typical corner
# ----------------------------------------------------------------------------
channel: rtl
	set -e; for bench in $(CHANNEL_BENCHES); do \
	  signoff sim $(SIGNOFF_CONFIG) $$bench --corner tt; \
	done

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------
# signoff run exits 0 on PASS and OPEN; each verdict line is kept for CI.
signoff: rtl layout
	mkdir -p build
	set -e; for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config | tee build/signoff-$$name.log; \
	done
	@echo "Pending rows (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || true
	@for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  tail -n 1 build/signoff-$$name.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' \
	    || { echo "signoff $$name: no PASS or OPEN verdict"; exit 1; }; \
	done

unit:
	$(PYTHON) -m pytest -q tests

test: signoff unit

clean:
	rm -rf build
