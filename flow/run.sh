#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh: KLOVAN sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------------

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run.sh: no OpenROAD flow at FLOW_HOME='${FLOW_HOME:-}'" >&2
    exit 1
fi

# Every run starts from the RTL, because the stock flow does not rebuild its
# results when config.mk changes. The flow writes into the folder it runs in,
# so make runs from the work folder and never from FLOW_HOME.
mkdir -p "$work"
work=$(cd "$work" && pwd)
for folder in logs objects reports results; do
    rm -rf "$work/$folder/ihp-sg13g2/klovan_bist"
done
cd "$work"

# A make that started this script must not pass its variables on to the flow.
unset MAKEFLAGS MFLAGS MAKELEVEL

orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

# RTL to routed layout
orfs all

# slack at each corner on the final layout
orfs RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=7_timing run
