citclk divwin bench: div8's lock window WIN at a 400 MHz CK, its three div2 tiles and divwin as simulated (drawn: extracted)
* Feeds measure/divwin_post.tcl (divwin.txt), which prints WIN's place against FB's rises and
* divwin's current.
.csparam vddc = {vdd}

vdd vdd 0 {vdd}
vdiv vdd_div 0 {vdd}
* divwin on its own supply, so that its current is its own
vwin vdd_win 0 {vdd}

* CK: 400 MHz (2.5 ns), 30 ps edges at the source, through a clkbuf_4 (real edges and source
* impedance, as in the div bench)
vck ck_src 0 pulse(0 {vdd} 0.2n 30p 30p 1.22n 2.5n)
xck ck_src 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_4
* RSTN released once through a kit buffer with the source's 4th falling edge (0.2n + 3 x 2.5n +
* 1.25n = 8.95 ns), half a CK period from any CK rise
vrst rstn_src 0 pwl(0 0 8.95n 0 8.98n {vdd})
xrst rstn_src 0 0 vdd vdd rstn sky130_fd_sc_hd__buf_2

* div8's pieces as spice/div8.spice places them: three div2 in ripple, divwin on Q1, Q2 and FB
x1 ck rstn q1 vdd_div 0 div2
x2 q1 rstn q2 vdd_div 0 div2
x3 q2 rstn fb vdd_div 0 div2
xw q1 q2 fb rstn win vdd_win 0 divwin

* FB loaded by the pfd's input (one inv_2), WIN by the ctl's flop D input (one inv_1) and 5 fF of
* wire
xfbl fb 0 0 vdd vdd fbl sky130_fd_sc_hd__inv_2
xwinl win 0 0 vdd vdd winl sky130_fd_sc_hd__inv_1
cwin win 0 5f

* the KLU solver: this ngspice's default here is Sparse 1.3; KLU solves the same matrices in about
* 13% less time on the extracted netlists (vco bench at tt 102 s against 119 s, the pll bench's
* first 0.6 us 107 s against 122 s, one thread each)
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ck) v(rstn) v(fb) v(win) i(vwin)
* five FB rises after the release and about 3 CK periods of tail after the last window; 10 ps
* step, 0.4% of a CK period
tran 10p 118.95n
wrdata divwin.txt v(ck) v(rstn) v(fb) v(win) i(vwin)
.endc
.end
