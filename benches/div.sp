citclk div bench: div8 alone, clocked 10% above the fastest that the VCO core makes
* Feeds measure/div_post.tcl (div_core.txt, div.txt, div_win.txt), which prints div8's counting
* at 1.1 x the core's fastest and its lock window WIN at 400 MHz.
.include spice/div8.spice
.csparam vddc = {vdd}

Vdd vdd 0 {vdd}
Vdiv vdd_div 0 {vdd}
vcore vcore 0 {vdd}

* ---- run 1: the VCO core (as simulated: schematic or extracted) at its fastest, with the loads
* it has in the PLL; nothing is typed in per corner and nothing is inferred from {vdd}: the test
* clock comes from this run
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p
xib ibias nbcp istart ifloor vdd 0 ibias
rnbcp vdd nbcp 20k
ristart istart 0 10k
* PDN (and the load divider's RSTN) released at 2 ns through a kit buffer
vpdns pdns 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
xbpdn pdns 0 0 vdd vdd pdn sky130_fd_sc_hd__buf_2
vrsts rsts 0 pwl(0 0 2n 0 2.05n {vdd})
xbrst rsts 0 0 vdd vdd rstnl sky130_fd_sc_hd__buf_2
* VCTRL at VDD through 1 kohm
rcs vdd vctrl 1k
xvco vctrl pdn ifloor clk ph0 ph1 ph2 ph3 ph4 vcore 0 vco_core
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
* CKDIV (the stand-in CK) drives a running div8; CLK one clkbuf_4 input plus 50 fF
xdivl ckdiv rstnl fbl winl vdd 0 div8
xfbl fbl 0 0 vdd vdd fbll sky130_fd_sc_hd__inv_2
xwinl winl 0 0 vdd vdd winll sky130_fd_sc_hd__inv_1
cwinl winl 0 5f
xclkl clk 0 0 vdd vdd clkl sky130_fd_sc_hd__clkbuf_4
cclk clk 0 50f

* ---- run 2: div8 alone. CK: pulse -> clkbuf_4, which gives the edges and the source impedance
* (held low in run 1; set in .control)
Vck ck_src 0 pulse(0 {vdd} 1 30p 30p 1n 2n)
Xck ck_src 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_4

* RSTN: low, released once through a kit buffer (set in .control)
Vrst rstn_src 0 pwl(0 0 1 0)
Xrst rstn_src 0 0 vdd vdd rstn sky130_fd_sc_hd__buf_2

Xdut ck rstn fb win vdd_div 0 div8

* FB's load: the PFD's FB input, modelled as one kit inverter (about 4.5 fF of gates).
Xld fb 0 0 vdd vdd fb_ld sky130_fd_sc_hd__inv_2
* WIN's load: the ctl's flop D input (one kit inv_1 input) and 5 fF of wire, as in the PLL
Xwld win 0 0 vdd vdd win_ld sky130_fd_sc_hd__inv_1
Cwld win 0 5f

* the KLU solver: this ngspice's default here is Sparse 1.3; KLU solves the same matrices in about
* 13% less time on the extracted netlists (vco bench at tt 102 s against 119 s, the pll bench's
* first 0.6 us 107 s against 122 s, one thread each)
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let half = vddc/2
* ---- run 1, 40 ns
save v(clk)
tran 10p 40n
wrdata div_core.txt v(clk)
* the rising VDD/2 crossings of CLK from 20 ns on (the start from power-down has settled by then
* at this current: 10 ns at tt, schematic), interpolated, found on whole vectors (tc: every
* crossing time, up: 1 where CLK rises), so that no meas can fail; the test clock is set 10%
* above their frequency
let x = v(clk) - half
let np2 = length(x) - 2
let np1 = length(x) - 1
let x0 = x[0,$&np2]
let x1 = x[1,$&np1]
let tv = time
let t0 = tv[0,$&np2]
let t1 = tv[1,$&np1]
let up = (x0 lt 0)*(x1 ge 0)
let tc = t0 - x0*(t1 - t0)/(x1 - x0 + (x1 eq x0))
let m = up*(tc ge 20e-9)
let cnt = mean(m)*length(m)
if cnt lt 9
  echo "div bench: the core's CLK makes fewer than eight periods from 20 ns to 40 ns"
  quit 1
end
let fcore = (cnt - 1)/(vecmax(tc*m) - vecmin(tc*m + (1 - m)))
let fck = 1.1*fcore
let tck = 1/fck
let fcoremhz = fcore/1e6
let fckmhz = fck/1e6
echo "div bench: core at VDD $&fcoremhz MHz, test clock $&fckmhz MHz"
* ---- run 2: the core powered down, div8 on the test clock, RSTN released once through a kit
* buffer
let tr = 30e-12
let pw = tck/2 - tr
* RSTN's source rises with a falling CK source edge about 3 ns in, so the release reaches the
* divider about half a CK period away from any CK rise
let ncyc = floor(3e-9*fck)
let trel = 0.2e-9 + ncyc*tck + tck/2
let trel2 = trel + tr
* 8 FB periods after the release, and 6 CK periods after the 8th FB rise, so no window is cut
let tstop = trel + 70*tck
alter @vpdns[pwl] = [ 0 $&vddc 1 $&vddc ]
alter @vck[pulse] = [ 0 $&vddc 0.2e-9 $&tr $&tr $&pw $&tck ]
alter @vrst[pwl] = [ 0 0 $&trel 0 $&trel2 $&vddc ]
save v(ck) v(rstn) v(fb) v(xdut.x1.s) v(xdut.q1) v(xdut.q2) v(win)
* 5 ps step: the crossings of a 300 ps clock are interpolated from points at most 5 ps apart
tran 5p $&tstop
wrdata div.txt v(ck) v(rstn) v(xdut.x1.s) v(xdut.q1) v(xdut.q2) v(fb) v(win)
* ---- run 3: div8 at 400 MHz, the PLL's locked CK, for its window WIN (run 2's vectors are left
* in its own plot); RSTN released mid-period, five FB rises and about 3 CK periods of tail after
* the last window (118 ns)
let tr3 = 30e-12
let tck3 = 2.5e-9
let pw3 = tck3/2 - tr3
let trel3 = 0.2e-9 + 3*tck3 + tck3/2
let trel3b = trel3 + tr3
let tstop3 = trel3 + 44*tck3
alter @vck[pulse] = [ 0 $&vddc 0.2e-9 $&tr3 $&tr3 $&pw3 $&tck3 ]
alter @vrst[pwl] = [ 0 0 $&trel3 0 $&trel3b $&vddc ]
* 10 ps step, 0.4% of a CK period. Drawn div2 and divwin: win_lead_ck / win_lag_ck 1.002 / 1.033
* tt, 1.005 / 1.073 ss_cold, 1.007 / 1.007 ff_hot (win_ok 1 at each).
tran 10p $&tstop3
wrdata div_win.txt v(ck) v(rstn) v(fb) v(win)
.endc
.end
