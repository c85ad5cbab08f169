citclk vstart bench: VCTRL precharge from both rails in the 5 us that EN is held low, and the start frequency
* Feeds measure/vstart_post.tcl (vstart_lo.txt, vstart_hi.txt), which prints vstart_v,
* precharge_err_lo_mv, precharge_err_hi_mv, start_error_mhz and start_error_abs_mhz.
.include spice/div8.spice
.param vc0frac=0

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
* PRE and PDN from ideal sources through kit buffers, both high for 5 us, the datasheet's least
* EN-low time; then PDN falls while PRE stays high, so the ring runs at the precharged voltage.
* RSTN (div8) is high throughout.
vpre presrc 0 {vdd}
xbpre presrc 0 0 vddb vddb pre sky130_fd_sc_hd__buf_2
vpdn pdnsrc 0 pwl(0 {vdd} 5u {vdd} 5.0001u 0)
xbpdn pdnsrc 0 0 vddb vddb pdn sky130_fd_sc_hd__buf_2
vrst rstsrc 0 {vdd}
xbrst rstsrc 0 0 vddb vddb rstn sky130_fd_sc_hd__buf_2
* IBIAS: 10 uA from a source with 1 Mohm and 1 pF
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p

* vstart, ibias and the VCO core (loaded by div8 and the CLK load), with the loop filter on VCTRL
xib ibias nbcp istart ifloor vdd 0 ibias
* the charge pump on VCTRL as in the PLL, its switches held off (UP and DN low)
xcp 0 0 nbcp pdn vctrl vdd 0 cp
xvs pre istart vctrl vdd 0 vstart
xlpf vctrl 0 lpf
xvco vctrl pdn ifloor clk ph0 ph1 ph2 ph3 ph4 vdd 0 vco_core
* P0..P4 each loaded by 10 fF, standing for one psel phase input with its wire, and ckdiv
* (div8's clock) from P0, psel's choice after reset, through one kit clkbuf_4 standing for
* psel's CK driver: this block deck judges the core, and psel (221 MOSFETs, its flops clocked
* at the ring's rate) would triple its time; psel is judged in its own bench (signoff/psel.toml)
* and in the whole PLL (spice/citclk.spice)
cph0 ph0 0 10f
cph1 ph1 0 10f
cph2 ph2 0 10f
cph3 ph3 0 10f
cph4 ph4 0 10f
xpsel ph0 0 0 vdd vdd ckdiv sky130_fd_sc_hd__clkbuf_4
xdiv ckdiv rstn fb win vdd 0 div8
* WIN's load as in the PLL: the ctl's flop D input (one kit inv_1 input) and 5 fF of wire
xwinl win 0 0 vddb vddb winl sky130_fd_sc_hd__inv_1
cwin win 0 5f
xload clk 0 0 vddb vddb clkload sky130_fd_sc_hd__clkbuf_4
cload clk 0 50f
* run 1 starts with VCTRL at 0 (power-on, or REF lost), run 2 (vc0frac = 1) with VCTRL at VDD
.ic v(vctrl)={vc0frac*vdd}

* the KLU solver: this ngspice's default here is Sparse 1.3; KLU solves the same matrices in about
* 13% less time on the extracted netlists (vco bench at tt 102 s against 119 s, the pll bench's
* first 0.6 us 107 s against 122 s, one thread each)
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vctrl) v(clk)
* the start frequency is measured over 5.1-5.3 us
tran 1n 5.3u
wrdata vstart_lo.txt v(vctrl) v(clk)
alterparam vc0frac=1
reset
tran 1n 5.3u
wrdata vstart_hi.txt v(vctrl) v(clk)
.endc
.end
