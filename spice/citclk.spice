* citclk: 400 MHz charge-pump PLL, top level (hand-written SPICE above the leaf cells).
* REF 50 MHz in, CLK = 8 x REF out. EN high runs; EN low powers down with VCTRL precharged.
* IBIAS takes 10 uA from outside: the one reference of every bias.
* Leaf cells: ibias pfd cp lpf vstart (xschem); levels: vco_core, div8 (spice);
* control logic citclk_ctl (kit cells, generated from rtl/citclk_ctl.sv).
.subckt citclk VDD VSS REF EN IBIAS CLK
* EN sequencing: PDN high powers down, PRE high precharges VCTRL, RSTN low resets pfd and div8
xctl REF EN PDN PRE RSTN VDD VSS citclk_ctl
* bias legs: cp 10 uA, vstart, ring floor 3 uA
xib IBIAS NBCP ISTART IFLOOR VDD VSS ibias
* phase-frequency detector and charge pump into the loop filter
xpfd REF FB RSTN UP DN VDD VSS pfd
xcp UP DN NBCP PDN VCTRL VDD VSS cp
xlpf VCTRL VSS lpf
* VCTRL precharge to the replica's lock-point voltage while PRE
xvs PRE ISTART VCTRL VDD VSS vstart
* V-to-I stage, five-stage current-starved ring and output buffer
xvco VCTRL PDN IFLOOR CLK CKDIV VDD VSS vco_core
* TSPC divide-by-8 back to the PFD; WIN, its lock window, for the ctl's lock detector
xdiv CKDIV RSTN FB WIN VDD VSS div8
.ends citclk
