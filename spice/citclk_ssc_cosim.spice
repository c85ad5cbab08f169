* citclk_ssc by d_cosim: the lock detector's and the modulator's RTL (rtl/citclk_ssc.sv,
* compiled by `make cosim` into build/cosim/citclk_ssc.vvp) in Icarus inside ngspice, for the
* recorded whole-PLL decks (review DR-8: as kit cells it would overrun their time). Its inputs
* present one kit gate each, as the synthesised block's input buffers would; LOCK and ADV leave
* through bridges with 50 ps edges. `make deepest` copies this file with the RTL built with
* FULL_DEPTH = 1 in place of the product's.
.subckt citclk_ssc REF FB EN SSC_EN WIN LOCK ADV VDD VSS
.model ssc_a2d adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model ssc_d2a dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model ssc_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/citclk_ssc.vvp"]
aad [REF FB EN SSC_EN WIN] [dref dfb den dssc dwin] ssc_a2d
artl [dref dfb den dssc dwin] [dlock dadv] ssc_rtl
ada [dlock dadv] [LOCK ADV] ssc_d2a
* input loads: a clock buffer on REF and FB, a gate on EN, SSC_EN and WIN
xlref REF VSS VSS VDD VDD lref sky130_fd_sc_hd__clkbuf_1
xlfb FB VSS VSS VDD VDD lfb sky130_fd_sc_hd__clkbuf_1
xlen EN VSS VSS VDD VDD len sky130_fd_sc_hd__inv_1
xlwin WIN VSS VSS VDD VDD lwin sky130_fd_sc_hd__inv_1
xlssc SSC_EN VSS VSS VDD VDD lssc sky130_fd_sc_hd__inv_1
.ends citclk_ssc
