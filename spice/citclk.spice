* citclk: 400 MHz charge-pump PLL, top level (hand-written SPICE above the leaf cells).
* REF 50 MHz in, CLK = 8 x REF out, LOCK high while locked. EN high runs; EN low powers down
* with VCTRL precharged. SSC_EN high spreads CLK down by 0.5% (a triangle at REF / 1600) while
* LOCK is high. IBIAS takes 10 uA from outside: the one reference of every bias.
* Leaf cells: ibias pfd cp lpf vstart psel (xschem); levels: vco_core, div8 (spice); control
* logic citclk_seq and citclk_ssc (kit cells generated from rtl/; a deck may define citclk_ssc
* by its input loads with ADV tied low, or by d_cosim: review DR-8).
.subckt citclk VDD VSS REF EN SSC_EN IBIAS CLK LOCK
* EN sequencing: PDN high powers down, PRE high precharges VCTRL, RSTN low resets pfd and div8
xseq REF EN PDN PRE RSTN VDD VSS citclk_seq
* lock detector (WIN sampled at REF rises, its watchdog clocked by FB) and the spread's
* profile and accumulator: ADV moves psel one phase earlier at each overflow
xssc REF FB EN SSC_EN WIN LOCK ADV VDD VSS citclk_ssc
* bias legs: cp 10 uA, vstart, ring floor 3 uA
xib IBIAS NBCP ISTART IFLOOR VDD VSS ibias
* phase-frequency detector and charge pump into the loop filter
xpfd REF FB RSTN UP DN VDD VSS pfd
xcp UP DN NBCP PDN VCTRL VDD VSS cp
xlpf VCTRL VSS lpf
* VCTRL precharge to the replica's lock-point voltage while PRE
xvs PRE ISTART VCTRL VDD VSS vstart
* V-to-I stage, five-stage current-starved ring, its five phases and the CLK driver
xvco VCTRL PDN IFLOOR CLK P0 P1 P2 P3 P4 VDD VSS vco_core
* phase selector: CK is one of P0..P4, one phase (a fifth of a period) earlier per ADV pulse;
* RSTN selects P0
xpsel P0 P1 P2 P3 P4 ADV RSTN CK VDD VSS psel
* TSPC divide-by-8 back to the PFD, and its window around FB's rise
xdiv CK RSTN FB WIN VDD VSS div8
* Wires between blocks, estimated from the floorplan (vstart, cp, pfd, ctl in a row above
* ibias, vco_core, div8) at about 0.15 fF/um of m2, until the macro is drawn and extracted
* div8 back to the pfd and the ctl, 60 to 80 um
cw_fb FB VSS 12f
* div8 to the ctl, about 60 um
cw_win WIN VSS 10f
* psel's CK to div8 beside it, about 20 um
cw_ck CK VSS 3f
* the ctl to psel, about 100 um
cw_adv ADV VSS 15f
* pfd to its neighbour the cp, about 12 um each, the same length
cw_up UP VSS 2f
cw_dn DN VSS 2f
* cp up to the lpf and along to the v2i, about 100 um
cw_vctrl VCTRL VSS 15f
* ibias to the cp, about 30 um
cw_nbcp NBCP VSS 5f
* ibias to vstart above it, about 20 um
cw_istart ISTART VSS 3f
* ibias along the core to the v2i, about 90 um
cw_ifloor IFLOOR VSS 14f
* ctl to the cp, the v2i and the ring, about 100 um
cw_pdn PDN VSS 15f
* ctl to vstart, about 50 um
cw_pre PRE VSS 8f
* ctl to the pfd and div8, about 80 um
cw_rstn RSTN VSS 12f
.ends citclk
