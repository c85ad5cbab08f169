citclk pll_starts bench: the whole PLL from VCTRL = vcfrac x VDD, EN low 5 us, then 2.6 us locking
* about 830 MOSFETs in citclk (psel 221), the ctl's citclk_ssc by its RTL (d_cosim); 7.6 us at
* the 20 ps step, about 100 minutes a start on one thread (from the pll bench's 2.8 us in 30 to
* 40).
* Outside CI (make starts): run once at vcfrac = 0 (power-on, or REF lost) and once at 1 (two
* ngspice runs: d_cosim does not restart after a reset). Figures: measure/pll_post.tcl.
.include spice/div8.spice
.include build/logic/ext/cells.spice
.include build/logic/ext/citclk_seq.spice
.include spice/citclk_ssc_cosim.spice
.include spice/citclk.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vrefsrc refsrc 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
xbref refsrc 0 0 vddb vddb ref sky130_fd_sc_hd__buf_2
* EN held low the datasheet's least 5 us while vstart precharges VCTRL, rising at 5010 ns
vensrc ensrc 0 pwl(0 0 5010n 0 5010.1n {vdd})
xben ensrc 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p

* SSC_EN low: the unspread mode that the locked rows judge (the ctl's ADV is tied low here)
xdut vdd 0 ref en 0 ibias clk lock citclk
* LOCK's load: one kit flop's D input (its clock held low) plus 20 fF
xlockld 0 lock 0 0 vddb vddb lockq sky130_fd_sc_hd__dfxtp_1
clock lock 0 20f

xload clk 0 0 vddb vddb clkload sky130_fd_sc_hd__clkbuf_4
cload clk 0 50f
* vcfrac comes from `--at vcfrac=0,1` (make starts): the deck has no default, so a run without it fails
.ic v(xdut.vctrl)={vcfrac*vdd}

* the KLU solver: this ngspice's default here is Sparse 1.3; KLU solves the same matrices in about
* 13% less time on the extracted netlists (vco bench at tt 102 s against 119 s, the pll bench's
* first 0.6 us 107 s against 122 s, one thread each)
.options klu
.control
set num_threads=1
save v(clk) v(ref) v(en) v(xdut.fb) v(xdut.vctrl) i(vdd) v(xdut.pdn) v(lock)
* 20 ps step (it caps ngspice's internal step too): with 50 ps the locked loop's phase
* offset read about 20 ps off the 20 ps run's (-25.4 against -7.4 ps at tt), and the
* loop_phase_offset row holds it to +-50 ps
set wr_singlescale
set wr_vecnames
tran 20p 7.6u
wrdata pll.txt v(clk) v(ref) v(en) v(xdut.fb) v(xdut.vctrl) i(vdd) v(xdut.pdn) v(lock)
.endc
.end
