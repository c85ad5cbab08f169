#!/bin/bash
# ctl_flow: the control logic (rtl/citclk_ctl.sv, citclk_seq.sv, citclk_ssc.sv) through the
# kit's stock OpenROAD flow (ORFS at $FLOW_HOME, sky130hd, flow/config.mk) to the routed and
# extracted design, then flow/ctl_slack.tcl on its result prints setup_slack_ns, hold_slack_ns
# and violations.
# Run from anywhere; every product goes to build/ctl_flow, emptied first (no cache).
# The flow's `make lvs` is left out: it fails as installed (LVS here is Magic and Netgen).
set -euo pipefail
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?is not set (the ORFS flow folder)}" "${PDK_ROOT:?is not set}"

work=build/ctl_flow
cores=$(nproc)
(( cores > 2 )) && cores=2           # the machine is shared: two threads at most
orfs() { make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk NUM_CORES=$cores "$@"; }
var() { orfs -s print-$1 | sed -n "s/^$1: //p"; }

rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
orfs >"$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; echo "ctl_flow: the flow failed ($work/flow.log)" >&2; exit 1; }
echo "ctl_flow: the flow ran in $((SECONDS - start)) s ($work/flow.log)"

export CTL_RESULTS=$(var RESULTS_DIR) CTL_REPORTS=$(var REPORTS_DIR)
export CTL_SLOW_LIB=$(var SLOW_LIB_FILES) CTL_FAST_LIB=$(var FAST_LIB_FILES)
openroad -exit -no_init -no_splash -threads 1 flow/ctl_slack.tcl
