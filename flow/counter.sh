#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
cores=${FLOW_CORES:-3}

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# FLOW
# The stock flow's make runs on its own: a caller's MAKEFLAGS (make test runs the configurations with -j) would
# hand it a job server, and the stock Makefile's floorplan steps race under parallel jobs.
unset MAKEFLAGS MFLAGS MAKELEVEL
# Every step is redone, so a stale database never stands in for this RTL. The stock DRC deck asks for
# four threads: a run-time copy takes one.
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/sky130hd.lydrc"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    PROJECT_ROOT="$root" NUM_CORES="$cores" KLAYOUT_DRC_FILE="$work/sky130hd.lydrc" \
    finish drc > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log"
  echo "counter.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow_seconds = $(( $(date +%s) - start ))"

# TIMING AT EACH CORNER
# Each corner's Liberty as the flow's configuration gives it
results="$work/results/sky130hd/sugrel_counter/base"
for corner in slow fast; do
  variable="${corner^^}_LIB_FILES"
  liberty=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    PROJECT_ROOT="$root" "print-$variable" | sed -n "s/^$variable: //p")
  if [ ! -f "$liberty" ]; then
    echo "counter.sh: no single Liberty file for the $corner corner (got '$liberty')" >&2
    exit 1
  fi
  if ! STA_CORNER=$corner STA_LIBERTY="$liberty" STA_RESULTS="$results" \
      STA_REPORT="$work/sta_$corner.rpt" COUNTER_SDC="$root/flow/counter.sdc" \
      openroad -no_init -no_splash -exit -threads 1 "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1; then
    tail -20 "$work/sta_$corner.log"
    echo "counter.sh: timing at the $corner corner failed" >&2
    exit 1
  fi
done

python3 "$root/scripts/flow_report.py" "$work"
