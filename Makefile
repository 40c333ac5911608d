# ============================================================================
# Makefile  Build, channel runs and sign-off of the column front end
# ============================================================================
SIGNOFF_CONFIG := signoff/frontend.toml
CHANNEL_BENCHES := transfer offset wakeup
PYTHON ?= python3

.PHONY: all rtl channel signoff unit test crossings crossing_cases clean FORCE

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
# Crossings of the ranges, outside CI
# ----------------------------------------------------------------------------
CROSSINGS_CONFIG  := crossings/crossings.toml
CROSSING_CORNERS  := slow_high_supply fast_low_supply slow_low_rc fast_high_rc
CROSSING_BENCHES  := startup stability offset
CROSSING_CASES    := transfer.fast_low_supply \
                     $(foreach corner,$(CROSSING_CORNERS),$(addsuffix .$(corner),$(CROSSING_BENCHES)))
CROSSING_JOBS     := 4

# The cases run in a sub-make so that no more than four ngspice runs share
# the machine, whatever -j the caller gives, and -k lets every case run
# before a failed one stops the target. The transfer case is the longest and
# goes first.
crossings: rtl
	rm -rf build/crossings
	mkdir -p build/crossings
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -k -j$(CROSSING_JOBS) crossing_cases; status=$$?; \
	echo "crossings: $(words $(CROSSING_CASES)) cases in $$(( $$(date +%s) - start )) s" | tee build/crossings/time.txt; \
	exit $$status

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
