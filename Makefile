# ============================================================================
# Makefile  Build, channel runs and sign-off of the column front end
# ============================================================================
SIGNOFF_CONFIG := signoff/frontend.toml
CHANNEL_BENCHES := transfer offset wakeup
PYTHON ?= python3

.PHONY: all rtl channel edge-charge signoff unit test clean

all: rtl

# ----------------------------------------------------------------------------
# Sequencer for d_cosim
# ----------------------------------------------------------------------------
build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

rtl: build/rtl/sequencer.vvp

# ----------------------------------------------------------------------------
# Channel at the typical corner
# ----------------------------------------------------------------------------
channel: rtl
	set -e; for bench in $(CHANNEL_BENCHES); do \
	  signoff sim $(SIGNOFF_CONFIG) $$bench --corner tt; \
	done

# ----------------------------------------------------------------------------
# Off-switch leakage at the ro_out edges, fast corner
# ----------------------------------------------------------------------------
# Kept out of signoff/ so that CI does not run it at every corner.
edge-charge: rtl
	signoff sim edge/edge.toml edge_charge --corner fast --schematic

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------
# signoff run exits 0 on PASS and OPEN; the verdict line is kept for CI.
signoff: rtl
	mkdir -p build
	signoff run $(SIGNOFF_CONFIG) | tee build/signoff.log
	@echo "Pending rows (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || true
	@tail -n 1 build/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)'

unit:
	$(PYTHON) -m pytest -q tests

test: signoff unit

clean:
	rm -rf build
