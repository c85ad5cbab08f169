#!/bin/bash
set -euo pipefail
cd "$(dirname "$0")/.."                # run from anywhere: paths below are from the root
: "${FLOW_HOME:?is not set (the ORFS flow folder)}" "${PDK_ROOT:?is not set}"

work=build/ctl_flow
cores=$(nproc)
(( cores > 2 )) && cores=2           # the machine is shared: two threads at most
orfs() { make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk NUM_CORES=$cores "$@"; }
var() { orfs -s print-$1 | sed -n "s/^$1: //p"; }

# every product goes to build/ctl_flow, emptied first (no cache)
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
# the control logic (rtl/citclk_ctl.sv, citclk_seq.sv, citclk_ssc.sv) through the kit's stock
# OpenROAD flow to the routed and extracted design; the flow's `make lvs` is left out: it fails
# as installed (LVS here is Magic and Netgen)
orfs >"$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; echo "ctl_flow: the flow failed ($work/flow.log)" >&2; exit 1; }
echo "ctl_flow: the flow ran in $((SECONDS - start)) s ($work/flow.log)"

export CTL_RESULTS=$(var RESULTS_DIR) CTL_REPORTS=$(var REPORTS_DIR)
export CTL_SLOW_LIB=$(var SLOW_LIB_FILES) CTL_FAST_LIB=$(var FAST_LIB_FILES)
# prints setup_slack_ns, hold_slack_ns and violations
openroad -exit -no_init -no_splash -threads 1 flow/ctl_slack.tcl
