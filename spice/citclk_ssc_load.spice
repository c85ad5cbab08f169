* citclk_ssc's input loads alone, for the CI whole-PLL decks, which do not judge LOCK: the
* detector only observes the loop (review DR-8), so these decks hold neither its kit cells nor
* its RTL. Each input presents one kit gate, as in spice/citclk_ssc_cosim.spice; LOCK and ADV
* are held low by kit tie cells: with ADV low psel holds P0, and SSC_EN low is the mode that the
* locked rows judge.
.subckt citclk_ssc REF FB EN SSC_EN WIN LOCK ADV VDD VSS
xlref REF VSS VSS VDD VDD lref sky130_fd_sc_hd__clkbuf_1
xlfb FB VSS VSS VDD VDD lfb sky130_fd_sc_hd__clkbuf_1
xlen EN VSS VSS VDD VDD len sky130_fd_sc_hd__inv_1
xlwin WIN VSS VSS VDD VDD lwin sky130_fd_sc_hd__inv_1
xlssc SSC_EN VSS VSS VDD VDD lssc sky130_fd_sc_hd__inv_1
xtie VSS VSS VDD VDD tie_hi LOCK sky130_fd_sc_hd__conb_1
xtiea VSS VSS VDD VDD tiea_hi ADV sky130_fd_sc_hd__conb_1
.ends citclk_ssc
