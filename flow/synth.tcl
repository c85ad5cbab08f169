# Synthesis of the control logic on the kit's sky130_fd_sc_hd cells (typical Liberty).
# Run from the project's root:  TMPDIR=/tmp yosys -c flow/synth.tcl
# Writes build/ctl/citclk_ctl.json (read by flow/ctl_to_spice.py), build/ctl/citclk_ctl.v
# (the gate-level netlist) and build/ctl/citclk_ctl.stat (cells and area).
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/ctl

yosys read_slang rtl/citclk_ctl.sv
yosys read_liberty -lib $lib
yosys hierarchy -top citclk_ctl
yosys proc
# One flop per output: keep stops opt_merge from folding the equal PDN and PRE flops
# into one, which would leave an assign (a zero-volt source in SPICE) between two ports.
yosys setattr -set keep 1 {t:$adff} {t:$aldff} {t:$dff}
yosys synth -top citclk_ctl -flatten
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib
# Constants from the kit's tie cell, so the netlist names no supply as a logic value.
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys check -assert
yosys tee -o build/ctl/citclk_ctl.stat stat -liberty $lib
yosys write_json build/ctl/citclk_ctl.json
yosys write_verilog -noattr -noexpr build/ctl/citclk_ctl.v
