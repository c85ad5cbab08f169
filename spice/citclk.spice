* citclk: 400 MHz charge-pump PLL, top level (hand-written SPICE above the leaf cells).
* REF 50 MHz in, CLK = 8 x REF out, LOCK high while locked. EN high runs; EN low powers down
* with VCTRL precharged. IBIAS takes 10 uA from outside: the one reference of every bias.
* Leaf cells: ibias pfd cp lpf vstart (xschem); levels: vco_core, div8 (spice); control logic
* citclk_seq and citclk_ssc (kit cells generated from rtl/; a deck may define citclk_ssc by
* d_cosim instead, since the lock detector only observes).
.subckt citclk VDD VSS REF EN IBIAS CLK LOCK
* EN sequencing: PDN high powers down, PRE high precharges VCTRL, RSTN low resets pfd and div8
xseq REF EN PDN PRE RSTN VDD VSS citclk_seq
* lock detector: WIN sampled at REF rises, its watchdog clocked by FB
xssc REF FB EN WIN LOCK VDD VSS citclk_ssc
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
* TSPC divide-by-8 back to the PFD, and its window around FB's rise
xdiv CKDIV RSTN FB WIN VDD VSS div8
.ends citclk
