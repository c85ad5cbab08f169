current_design citclk_ctl

# REF: the 50 MHz reference.
create_clock -name REF -period 20.0 [get_ports REF]
# FB: div8's output, which clocks the lock detector's watchdog. At most the ring's fastest
# over 8: 1808 MHz extracted at ff_hot (VCTRL at VDD) / 8 = 226 MHz, 4.42 ns.
create_clock -name FB -period 4.42 [get_ports FB]
# REF and FB are unrelated while the loop acquires or REF is lost: ref_tog crosses into FB
# through a two-flop synchroniser (t1, t2), and the watchdog's flag lost_f reaches the REF side
# as an asynchronous clear (det_rstn) and as a gate on LOCK and ADV.
set_clock_groups -asynchronous -group [get_clocks REF] -group [get_clocks FB]

# 5% on every cell and net delay, early and late (on-chip variation); OpenSTA takes
# one of -early and -late a command.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REF, EN and SSC_EN reach the block through kit buffers (as in the whole-PLL bench); FB and
# WIN come from div8, whose output stages a kit buffer stands for.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {REF EN SSC_EN FB WIN}]

# EN: asynchronous clear; its rise is taken by the two-flop REF synchroniser (the output
# flops hold their reset value while en_s1 is 0) and by the detector's counts, which start
# from zero whichever clock edge each flop leaves reset at, so it needs no recovery or removal
# timing, only a bound: its edge reaches every flop within one REF period. It is given
# against both clocks, so that the FB flops' clears are timed too (the clock groups would
# otherwise cut them).
set_input_delay 0.0 -clock REF [get_ports EN]
set_input_delay 0.0 -clock FB -add_delay [get_ports EN]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports EN]
# and no hold check on it: any arrival is resolved by the synchroniser.
set_false_path -hold -from [get_ports EN]

# WIN: sampled at REF rises by a two-flop synchroniser (it moves freely against REF while the
# loop acquires), so only a bound: the path from the pin to the first flop within one CK
# period (2.5 ns at 400 MHz, half the window), so that the window's place against REF moves
# by less than that; no hold check (any arrival is resolved by the synchroniser).
set_input_delay 0.0 -clock REF [get_ports WIN]
set_max_delay 2.5 -ignore_clock_latency -from [get_ports WIN]
set_false_path -hold -from [get_ports WIN]

# SSC_EN: asynchronous (it may change at any time), sampled at REF rises by a two-flop
# synchroniser (ssc_s1, ssc_s2), so only a bound, one REF period, and no hold check.
set_input_delay 0.0 -clock REF [get_ports SSC_EN]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports SSC_EN]
set_false_path -hold -from [get_ports SSC_EN]

# PDN, PRE and RSTN go to on-chip analog blocks (cp switches, ring starvers, vstart's
# gate, pfd and div8 resets): 50 fF bounds the gates each drives.
set_load 0.05 [get_ports {PDN PRE RSTN}]
# The release must be complete half a REF period after the REF rise that clocks it,
# well before the next REF rise that the pfd is to see out of reset.
set_output_delay 10.0 -max -clock REF [get_ports {PDN PRE RSTN}]
# And it must come after that REF rise, never before: the pfd sees that rise in reset.
set_output_delay 0.0 -min -clock REF [get_ports {PDN PRE RSTN}]

# LOCK drives one kit flop input (1.77 fF, dfxtp_1's D at ff, the largest of the corners)
# plus 20 fF. It is judged in the REF domain: settled half a REF period after the REF rise
# that moves it. Its fall from the watchdog (FB domain) crosses the clock groups: a reader
# of LOCK synchronises it.
set_load 0.0218 [get_ports LOCK]
set_output_delay 10.0 -max -clock REF [get_ports LOCK]
set_output_delay 0.0 -min -clock REF [get_ports LOCK]

# ADV goes to psel, at the far end of the block row below (about 100 um of wire, 15 fF, and
# its synchroniser's first flop): 30 fF bounds it. psel synchronises it to CK, so it is judged
# in the REF domain like LOCK: settled half a REF period after the REF rise that moves it, and
# never before it. Its cut by the watchdog (FB domain) crosses the clock groups.
set_load 0.03 [get_ports ADV]
set_output_delay 10.0 -max -clock REF [get_ports ADV]
set_output_delay 0.0 -min -clock REF [get_ports ADV]
