#!/usr/bin/env bash
# ============================================================================
# run.sh  Stock OpenROAD flow of the sequencer into build/flow
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/sequencer/base
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

export TMPDIR=/tmp

# The stock flow's rules rely on a serial make, so it must not inherit the
# jobs and keep-going of a make that calls this script.
unset MAKEFLAGS MFLAGS MAKELEVEL
flow=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk"
      FLOW_SOURCE="$root" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}")

rm -rf "$work"
mkdir -p "$work/sta"

# ----------------------------------------------------------------------------
# Flow and netlist
# ----------------------------------------------------------------------------
start=$(date +%s)
"${flow[@]}" finish "$results/6_final.cdl" > "$work/flow.log" 2>&1 \
  || { tail -n 30 "$work/flow.log"; echo "flow failed, see $work/flow.log" >&2; exit 1; }
echo "flow took $(( $(date +%s) - start )) s"

cp "$results/6_final.cdl" "$work/sequencer.cdl"
python3 "$root/flow/check_clock.py" "$work/sequencer.cdl" "$cells"

# ----------------------------------------------------------------------------
# Timing at each corner
# ----------------------------------------------------------------------------
# One corner loaded at a time, on the routed database and its extraction.
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  lib=$("${flow[@]}" -s print-$variable | sed -n "s/^$variable: //p")
  [ -f "$lib" ] || { echo "no Liberty for corner $corner" >&2; exit 1; }
  STA_LIB=$lib STA_RESULTS=$results STA_SDC=$root/flow/constraint.sdc \
  STA_REPORT=$work/sta/$corner.rpt \
    openroad -no_init -exit "$root/flow/sta.tcl" > "$work/sta/$corner.log" 2>&1 \
    || { tail -n 20 "$work/sta/$corner.log"; exit 1; }
done

python3 "$root/flow/report.py" "$work"
