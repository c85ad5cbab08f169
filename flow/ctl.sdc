# citclk_ctl constraints (read by the stock flow and by flow/ctl_slack.tcl).
current_design citclk_ctl

# REF: the 50 MHz reference.
create_clock -name REF -period 20.0 [get_ports REF]

# 5% on every cell and net delay, early and late (on-chip variation); OpenSTA takes
# one of -early and -late a command.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REF and EN reach the block through kit buffers (as in the whole-PLL bench).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {REF EN}]

# EN: asynchronous clear; its rise is taken by the two-flop REF synchroniser (the output
# flops hold their reset value while en_s1 is 0), so it needs no recovery or removal
# timing, only a bound: its edge reaches every flop within one REF period.
set_input_delay 0.0 -clock REF [get_ports EN]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports EN]
# and no hold check on it: any arrival is resolved by the synchroniser.
set_false_path -hold -from [get_ports EN]

# PDN, PRE and RSTN go to on-chip analog blocks (cp switches, ring starvers, vstart's
# gate, pfd and div8 resets): 50 fF bounds the gates each drives.
set_load 0.05 [get_ports {PDN PRE RSTN}]
# The release must be complete half a REF period after the REF rise that clocks it,
# well before the next REF rise that the pfd is to see out of reset.
set_output_delay 10.0 -max -clock REF [get_ports {PDN PRE RSTN}]
# And it must come after that REF rise, never before: the pfd sees that rise in reset.
set_output_delay 0.0 -min -clock REF [get_ports {PDN PRE RSTN}]
