citclk pll_deep bench: the whole PLL in transistors at the deepest pattern, SSC_EN high, 4.6 us
* The ctl's citclk_ssc is its RTL built with FULL_DEPTH = 1 (an ADV every 5 REF periods once
* LOCK is high), by d_cosim (build/deep/citclk_ssc_deep.spice, made by `make deepest`, which runs
* this deck at typical: a recorded run). About 830 MOSFETs in citclk (psel 221, the VCO
* core 189) with citclk_ssc as RTL; 4.6 us at the 20 ps step, about an hour on one thread. Figures: measure/pll_post.tcl -deep (the
* whole patterns from 3 us on: the mean CLK frequency, the largest 8-period mean, VCTRL's step
* per ADV, LOCK held).
.include spice/div8.spice
.include build/logic/ext/cells.spice
.include build/logic/ext/citclk_seq.spice
.include build/deep/citclk_ssc_deep.spice
.include spice/citclk.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
* REF and EN from ideal sources through kit buffers (real edges, a real source impedance), from
* their own supply VDDB, so that VDD's current is the PLL's alone
vrefsrc refsrc 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
xbref refsrc 0 0 vddb vddb ref sky130_fd_sc_hd__buf_2
* EN low from the operating point (VCTRL precharged by vstart), rising at 210 ns, mid REF period
vensrc ensrc 0 pwl(0 0 210n 0 210.1n {vdd})
xben ensrc 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
* SSC_EN high throughout, through a kit buffer: the profile runs once LOCK is high
vsscsrc sscsrc 0 {vdd}
xbssc sscsrc 0 0 vddb vddb ssc_en sky130_fd_sc_hd__buf_2
* IBIAS: 10 uA from a source with 1 Mohm and 1 pF
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p

xdut vdd 0 ref en ssc_en ibias clk lock citclk
* LOCK's load: one kit flop's D input (its clock held low) plus 20 fF
xlockld 0 lock 0 0 vddb vddb lockq sky130_fd_sc_hd__dfxtp_1
clock lock 0 20f

* CLK's load: one clkbuf_4 input plus 50 fF
xload clk 0 0 vddb vddb clkload sky130_fd_sc_hd__clkbuf_4
cload clk 0 50f

* the KLU solver: this ngspice's default here is Sparse 1.3; KLU solves the same matrices in about
* 13% less time on the extracted netlists (vco bench at tt 102 s against 119 s, the pll bench's
* first 0.6 us 107 s against 122 s, one thread each)
.options klu
.control
set num_threads=1
* PDN for the first feedback edge after the release (fb_first_ns), which the model reproduces
save v(clk) v(ref) v(en) v(xdut.fb) v(xdut.vctrl) i(vdd) v(xdut.pdn) v(lock) v(xdut.adv)
* 20 ps step (it caps ngspice's internal step too): with 50 ps the locked loop's phase
* offset read about 20 ps off the 20 ps run's (-25.4 against -7.4 ps at tt), and the
* loop_phase_offset row holds it to +-50 ps
* 4.6 us: LOCK near 1.3 us, the loop follows the 0.5% step within about 1.5 us, 16 whole patterns
* from 3 us on (a 7 us record ran past 90 minutes)
tran 20p 4.6u
set wr_singlescale
set wr_vecnames
wrdata pll.txt v(clk) v(ref) v(en) v(xdut.fb) v(xdut.vctrl) i(vdd) v(xdut.pdn) v(lock) v(xdut.adv)
.endc
.end
