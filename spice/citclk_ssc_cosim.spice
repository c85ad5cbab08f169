* citclk_ssc by d_cosim: the lock detector's RTL (rtl/citclk_ssc.sv, compiled by `make cosim`
* into build/cosim/citclk_ssc.vvp) in Icarus inside ngspice, for the whole-PLL decks. It only
* observes the loop, so the decks carry it as RTL and not as its kit cells (review DR-8).
* Its inputs present one kit gate each, as the synthesised block's input buffers would;
* LOCK leaves through a bridge with 50 ps edges into one kit flop input.
.subckt citclk_ssc REF FB EN WIN LOCK VDD VSS
.model ssc_a2d adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model ssc_d2a dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model ssc_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/citclk_ssc.vvp"]
aad [REF FB EN WIN] [dref dfb den dwin] ssc_a2d
artl [dref dfb den dwin] [dlock] ssc_rtl
ada [dlock] [LOCK] ssc_d2a
* input loads: a clock buffer on REF and FB, a gate on EN and WIN
xlref REF VSS VSS VDD VDD lref sky130_fd_sc_hd__clkbuf_1
xlfb FB VSS VSS VDD VDD lfb sky130_fd_sc_hd__clkbuf_1
xlen EN VSS VSS VDD VDD len sky130_fd_sc_hd__inv_1
xlwin WIN VSS VSS VDD VDD lwin sky130_fd_sc_hd__inv_1
.ends citclk_ssc
