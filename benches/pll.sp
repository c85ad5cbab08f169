citclk pll bench: the whole PLL in transistors, EN rising at 210 ns, 2.8 us
* 843 MOSFETs in citclk (psel 221, the VCO core 189, the EN sequencer 159), about 890 in the deck
* with the bench's kit cells. At the 20 ps step the tt deck ran 3091 s whole on one thread at one
* hour of this machine, and its first 0.5 us 243 s at another (165 s with a kit clkbuf_4 in psel's
* place), as the machine's speed varies; 41 to 44 minutes a corner in CI's run of 9fdfd5a. The
* lock detector and the spread's modulator only observe, or stay idle with SSC_EN low, so this
* deck carries their input loads alone with ADV tied low (spice/citclk_ssc_load.spice); `make
* lockflag` and `make deepest` build decks with their RTL by d_cosim
* (spice/citclk_ssc_cosim.spice), recorded runs. Their kit cells' own current, and what the routed
* block adds to the sequencer's (clock trees, hold and port buffers, routed wiring), is measured
* apart: the pll bench's post (measure/pll_post.tcl -ctl) adds the current of benches/ctl_idd.sp,
* which this deck starts beside itself at the same corner.
.include spice/div8.spice
* the EN sequencer's kit cells as Magic extracts them, with estimated wire loads (make logic_ext)
.include build/logic/ext/cells.spice
.include build/logic/ext/citclk_seq.spice
.include spice/citclk_ssc_load.spice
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
* IBIAS: 10 uA from a source with 1 Mohm and 1 pF
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p

* SSC_EN low: the unspread mode that the locked rows judge (the ctl's ADV is tied low here)
xdut vdd 0 ref en 0 ibias clk lock citclk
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
* the routed control logic's current (benches/ctl_idd.sp, about 15 minutes on one thread) runs
* beside this deck, in this folder on this run's header: it needs nothing of this run, and this
* deck waits for it at its end (measure/pll_post.tcl -ctl-start and -ctl-wait), so that both end
* inside this run
shell tclsh $ROOT/measure/pll_post.tcl -ctl-start
* PDN for the first feedback edge after the release (fb_first_ns), which the model reproduces
save v(clk) v(ref) v(en) v(xdut.fb) v(xdut.vctrl) i(vdd) v(xdut.pdn) v(lock)
* 20 ps step (it caps ngspice's internal step too): with 50 ps the locked loop's phase
* offset read about 20 ps off the 20 ps run's (-25.4 against -7.4 ps at tt), and the
* loop_phase_offset row holds it to +-50 ps
* 2.8 us: at ss_cold the phase settles to within a few ps of its offset by about 2.3 us
tran 20p 2.8u
set wr_singlescale
set wr_vecnames
wrdata pll.txt v(clk) v(ref) v(en) v(xdut.fb) v(xdut.vctrl) i(vdd) v(xdut.pdn) v(lock)
shell tclsh $ROOT/measure/pll_post.tcl -ctl-wait
.endc
.end
