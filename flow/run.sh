#!/usr/bin/env bash
# Hodra sequencer through ORFS
set -euo pipefail

# Check the kit and ORFS before anything is written
kit_need="It must name the folder that holds sky130A."
[ -n "${PDK_ROOT:-}" ] || { echo "flow: PDK_ROOT is not set. $kit_need" >&2; exit 1; }
[ -d "$PDK_ROOT/sky130A" ] || { echo "flow: PDK_ROOT is $PDK_ROOT, which holds no sky130A. $kit_need" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] || { echo "flow: FLOW_HOME is not set. It must name the flow folder of ORFS." >&2; exit 1; }

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Find the sign-off command's SDC helpers beside its installed program
signoff_command=$(command -v signoff) || { echo "flow: no signoff command on PATH"; exit 1; }
export HODRA_SIGNOFF_SDC=$(dirname "$(dirname "$(readlink -f "$signoff_command")")")/sdc.tcl
[ -f "$HODRA_SIGNOFF_SDC" ] || { echo "flow: no $HODRA_SIGNOFF_SDC beside the signoff command"; exit 1; }

# Start from an empty work folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Run the stock flow from the work folder
# ORFS writes some files to its working directory, so make runs there and never in FLOW_HOME.
echo "flow: ORFS into $work"
cd "$work"
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish > "$work/make.log" 2>&1 || { tail -n 40 "$work/make.log"; echo "flow: ORFS failed"; exit 1; }

# Time and measure the routed block
echo "flow: timing and power of the routed block"
results=$work/results/sky130hd/hodra_sequencer/base
reports=$work/reports/sky130hd/hodra_sequencer/base
SEQ_ROOT=$root SEQ_RESULTS=$results SEQ_REPORTS=$reports \
  openroad -exit -no_init -threads 2 "$root/flow/report.tcl" > "$work/report.log" 2>&1 ||
  { tail -n 40 "$work/report.log"; echo "flow: report session failed"; exit 1; }
echo "flow: done"
