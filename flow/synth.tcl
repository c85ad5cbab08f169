# Synthesis of the control logic's two modules on the kit's sky130_fd_sc_hd cells (typical
# Liberty), each on its own: citclk_seq (the EN sequencer, which the transistor decks carry as
# kit cells) and citclk_ssc (the lock detector, kit cells for its own runs only); citclk_ctl
# is the RTL wrapper of the two. Run from the project's root:  TMPDIR=/tmp yosys -c flow/synth.tcl
# Writes, for each module M, build/ctl/M.json (read by flow/ctl_to_spice.py), build/ctl/M.v
# (the gate-level netlist) and build/ctl/M.stat (cells and area).
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/ctl

foreach top {citclk_seq citclk_ssc} {
  yosys design -reset
  yosys read_slang rtl/$top.sv
  yosys read_liberty -lib $lib
  yosys hierarchy -top $top
  yosys proc
  # One flop per output: keep stops opt_merge from folding the equal PDN and PRE flops
  # into one, which would leave an assign (a zero-volt source in SPICE) between two ports.
  yosys setattr -set keep 1 {t:$adff} {t:$aldff} {t:$dff}
  yosys synth -top $top -flatten
  yosys dfflibmap -liberty $lib
  # lpflow cells are for multiple power domains (the stock platform's don't-use list)
  yosys abc -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_*
  # Constants from the kit's tie cell, so the netlist names no supply as a logic value.
  yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
  yosys opt_clean -purge
  yosys check -assert
  yosys tee -o build/ctl/$top.stat stat -liberty $lib
  yosys write_json build/ctl/$top.json
  yosys write_verilog -noattr -noexpr build/ctl/$top.v
}
