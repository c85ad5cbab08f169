PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = citclk_ctl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT)/rtl/citclk_ctl.sv $(PROJECT)/rtl/citclk_seq.sv $(PROJECT)/rtl/citclk_ssc.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(PROJECT)/flow/ctl.sdc

# Every build product (logs, objects, reports, results) under build/ctl_flow.
export WORK_HOME = $(PROJECT)/build/ctl_flow

# The sequencer's 4 flops and citclk_ssc's 50 (the lock detector's 24, the spread profile's and
# accumulator's 26), three clock gates (a latch and an AND each) and their logic. A 70 um die
# with a 62 um core fails detailed placement (DPL-0036, with one site of padding a cell); an
# 80 um die with a 72 um core held them before the clock gates, and fails the same way in
# clock tree synthesis with the gated clocks' trees; a 90 um die with an 82 um core holds them,
# the port buffers and clock trees, with room for the pins and the platform's met4 and met5
# strap pairs (pitch 27.14 and 27.2 um).
export DIE_AREA  = 0 0 90 90
export CORE_AREA = 4 4 86 86
export PLACE_DENSITY = 0.85

# Repair and timing at both of the kit's extremes, not the platform's one typical
# corner: slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C), the sky130hd files
# nearest outside the range of 1.62 to 1.98 V and -20 to 105 C.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold repaired to 50 ps above zero, so the final check keeps a little margin.
export HOLD_SLACK_MARGIN = 0.05

# One site of padding each side of every cell at each legalisation: conb_1 beside
# some cells breaks npc.2.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Clock trees on the gated clocks alone (CTS_ARGS in place of the flow's own arguments). Locked,
# REF and FB reach few ungated pins, which REF's outside buffer and div8's output drive directly:
# REF win_s1, ref_tog, ssc_s1 and the two REF gates' latches and ANDs (7 pins), FB t1 to t3 and
# the watchdog gate's latch and NAND (5). A tree there toggles at 50 MHz for nothing: the flow's
# own builds a root and leaf buffers, a register sub-tree and delay chains that balance the gated
# trees' latency, and dummy loads, 23 clkbuf_2 on REF and FB: with them and the port buffers
# the routed block draws 48.6 uA at tt beyond what the pll deck counts, with these settings 16.9
# (benches/ctl_idd.sp).
# The gated clocks (ref_run, ref_g, fb_wd) hold still while locked and keep trees of the
# smallest clock buffer (the flow's default would pick clkbuf_16), without dummy loads; their
# latency against the ungated flops is timed as any path's, the hold repair's buffers on
# win_s1 to win_s2 and ssc_s1 to ssc_s2, which hold still while locked.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_2 \
  -dont_use_dummy_load -clk_nets {u_seq.ref_run u_ssc.ref_g u_ssc.fb_wd}
# No port buffers: WIN's toggles at 50 MHz while locked. Each input drives its few pins
# directly, timed from flow/ctl.sdc's driving cell; each output is driven by its own cell.
export DONT_BUFFER_PORTS = 1
