citclk pll_starts bench: the whole PLL from VCTRL = 0 and from VCTRL = VDD, EN low 5 us, then 2.6 us locking
* REF (50 MHz) and EN come from ideal sources through kit buffers, so the
* PLL sees real edges and a real source impedance; IBIAS is 10 uA from a
* source with 1 Mohm and 1 pF. CLK drives one sky130_fd_sc_hd__clkbuf_4
* input plus 50 fF. Bench-side cells run from their own supply VDDB, so
* VDD's current is the PLL's alone. Outside CI (make starts): VCTRL starts
* at vcfrac x VDD, run once at 0 (power-on, or REF lost) and once at 1 (two
* ngspice runs: the lock detector's d_cosim does not restart after a reset);
* EN is held low for 5 us, the datasheet's least EN-low time, while vstart
* precharges VCTRL, and rises at 5010 ns, mid REF period.
* Figures (measure/pll_post.tcl): fout_mhz, lock_ns (from EN's rise),
* ripple_mv, idd_ua, phase_offset_ps, fb_first_ns and fb_first_lag_ns (the
* first FB rise after PDN's fall; PDN is saved for them), lock_flag_ns.
.include spice/div8.spice
.include spice/citclk_seq.spice
.include spice/citclk_ssc_cosim.spice
.include spice/citclk.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vrefsrc refsrc 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
xbref refsrc 0 0 vddb vddb ref sky130_fd_sc_hd__buf_2
vensrc ensrc 0 pwl(0 0 5010n 0 5010.1n {vdd})
xben ensrc 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p

xdut vdd 0 ref en ibias clk lock citclk
* LOCK's load: one kit flop's D input (its clock held low) plus 20 fF
xlockld 0 lock 0 0 vddb vddb lockq sky130_fd_sc_hd__dfxtp_1
clock lock 0 20f

xload clk 0 0 vddb vddb clkload sky130_fd_sc_hd__clkbuf_4
cload clk 0 50f
.param vcfrac=0
.ic v(xdut.vctrl)={vcfrac*vdd}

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
