citclk model bench, start deck: the precharge voltage and the first feedback edge after EN's release
* Feeds model/run.tcl (start_char.txt): the whole PLL's start path with its loop open, as in the
* pll bench.
.include spice/div8.spice
.include spice/citclk_seq.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
* REF (50 MHz) and EN from ideal sources through kit buffers. EN is low from the operating point
* (VCTRL precharged by vstart) and rises at 10 ns, mid REF period: the ctl releases PDN, PRE and
* RSTN together at the second REF rise after it (40 ns).
vrefsrc refsrc 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
xbref refsrc 0 0 vddb vddb ref sky130_fd_sc_hd__buf_2
vensrc ensrc 0 pwl(0 0 10n 0 10.1n {vdd})
xben ensrc 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
* ibias fed 10 uA through 1 Mohm || 1 pF
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p

* the EN sequencer as kit cells (spice/citclk_seq.spice)
xctl ref en pdn pre rstn vdd 0 citclk_seq
xib ibias nbcp istart ifloor vdd 0 ibias
* the cp with its UP and DN inputs held low, so that nothing but the release itself moves VCTRL
xcp 0 0 nbcp pdn vctrl vdd 0 cp
xlpf vctrl 0 lpf
xvs pre istart vctrl vdd 0 vstart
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
* the CLK load: one clkbuf_4 input plus 50 fF
xload clk 0 0 vddb vddb clkload sky130_fd_sc_hd__clkbuf_4
cload clk 0 50f

* the KLU solver: this ngspice's default here is Sparse 1.3; KLU solves the same matrices in about
* 13% less time on the extracted netlists (vco bench at tt 102 s against 119 s, the pll bench's
* first 0.6 us 107 s against 122 s, one thread each)
.options klu
.control
set num_threads=1
save v(ref) v(en) v(pdn) v(clk) v(fb) v(vctrl)
* 20 ps step, as in the pll bench. The first FB rise comes 25 to 38 ns after the release (the pll
* bench, three corners), so the run ends at 110 ns.
tran 20p 110n
set wr_singlescale
set wr_vecnames
* model/run.tcl takes from it:
*   v_start   VCTRL at 9 ns (EN still low): the precharge voltage the loop starts from
*   t_ref     the REF rise (VDD/2, at the ctl's input) just before PDN's fall
*   t_fb1     the first FB rise after PDN's fall, and the CLK rises before it (n_fb1)
*   dv_rel    VCTRL at t_fb1 less v_start: what the release itself puts on VCTRL
wrdata start_char.txt v(ref) v(en) v(pdn) v(clk) v(fb) v(vctrl)
.endc
.end
