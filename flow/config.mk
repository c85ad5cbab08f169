PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = citclk_ctl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT)/rtl/citclk_ctl.sv $(PROJECT)/rtl/citclk_seq.sv $(PROJECT)/rtl/citclk_ssc.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(PROJECT)/flow/ctl.sdc

# Every build product (logs, objects, reports, results) under build/ctl_flow.
export WORK_HOME = $(PROJECT)/build/ctl_flow

# The sequencer's 4 flops and the lock detector's 24 with their gates, about 85 cells and
# 1050 um2 from the stock synthesis, 1230 um2 with the port buffers and clock trees: a 50 um
# die with a 42 um core, 77% used once placed, holds them with room for the pins and one met4
# and met5 strap pair of the platform's grid (pitch 27.14 and 27.2 um, each strap pair 13.6 um
# apart). Smaller fails the clock tree's legalisation (DPL-0036): a 48 um die with a 42 um
# core, a 50 um die with a 40 um core (a 52 um die with a 42 um core runs clean).
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 4 4 46 46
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
