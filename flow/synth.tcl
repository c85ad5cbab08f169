# the kit's sky130_fd_sc_hd cells, typical Liberty
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# paths from the project's root (make logic: TMPDIR=/tmp yosys -c flow/synth.tcl)
file mkdir build/ctl

# Each module on its own: citclk_seq (the EN sequencer, which the transistor decks carry as kit
# cells) and citclk_ssc (the lock detector, kit cells for its own runs only); citclk_ctl, the
# RTL wrapper of the two, is not synthesised here.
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
  # lpflow cells are for multiple power domains (the stock platform's don't-use list); without
  # it a latch maps to lpflow_inputisolatch_1
  yosys dfflibmap -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_*
  yosys abc -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_*
  # Constants from the kit's tie cell, so the netlist names no supply as a logic value.
  yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
  yosys opt_clean -purge
  yosys check -assert
  yosys tee -o build/ctl/$top.stat stat -liberty $lib          ;# cells and area
  yosys write_json build/ctl/$top.json                        ;# read by flow/ctl_to_spice.py
  yosys write_verilog -noattr -noexpr build/ctl/$top.v        ;# the gate-level netlist
}
