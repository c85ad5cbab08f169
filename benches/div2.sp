citclk div2 bench: one TSPC stage clocked 10% above the fastest that the VCO core makes
* Prints div_ok, f_core_max_mhz, f_ck_mhz, t_toggle_ps and i_dut_ua.
.include spice/div8.spice
.csparam vddc = {vdd}

vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vcore vcore 0 {vdd}

* ---- run 1: the VCO core (as simulated: schematic or extracted) at its fastest, VCTRL at VDD
* through 1 kohm, PDN released at 2 ns through a kit buffer, loaded as in the PLL (CKDIV, the
* stand-in CK, by a
* running div8, CLK by one clkbuf_4 input plus 50 fF); nothing is typed in per corner and
* nothing is inferred from {vdd}: the test clock comes from this run
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p
xib ibias nbcp istart ifloor vdd 0 ibias
rnbcp vdd nbcp 20k
ristart istart 0 10k
vpdns pdns 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
xbpdn pdns 0 0 vdd vdd pdn sky130_fd_sc_hd__buf_2
vrsts rsts 0 pwl(0 0 2n 0 2.05n {vdd})
xbrst rsts 0 0 vdd vdd rstnl sky130_fd_sc_hd__buf_2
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
xdivl ckdiv rstnl fbl winl vdd 0 div8
xfbl fbl 0 0 vdd vdd fbll sky130_fd_sc_hd__inv_2
* WIN's load: the ctl's flop input (one inv_1) plus 5 fF of wire, as in the div bench
xwinl winl 0 0 vdd vdd winll sky130_fd_sc_hd__inv_1
cwinl winl 0 5f
xclkl clk 0 0 vdd vdd clkl sky130_fd_sc_hd__clkbuf_4
cclk clk 0 50f

* ---- run 2: the DUT. CK: pulse -> clkbuf_4, real edges and real source impedance (held low in
* run 1; set in .control)
vck ck_src 0 pulse(0 {vdd} 1 30p 30p 1n 2n)
xck ck_src 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_4
* RSTN, through a kit buffer, holds Q at 1 until its release (set in .control)
vrst rstn_src 0 pwl(0 0 1 0)
xrst rstn_src 0 0 vdd vdd rstn sky130_fd_sc_hd__buf_2
* div8's first stage, the one that sees the fastest clock, on its own supply; its Q drives the
* CK input of a second div2, as in div8
xdut ck rstn q vdd_dut 0 div2
xnext q rstn q2 vdd 0 div2

* the KLU solver: this ngspice's default here is Sparse 1.3; KLU solves the same matrices in about
* 13% less time on the extracted netlists (vco bench at tt 102 s against 119 s, the pll bench's
* first 0.6 us 107 s against 122 s, one thread each)
.options klu
.control
set num_threads=1
let half = vddc/2
* ---- run 1, 40 ns
save v(clk)
tran 10p 40n
* the rising VDD/2 crossings of CLK from 20 ns on, interpolated, on whole vectors
let x = v(clk) - half
let np2 = length(x) - 2
let np1 = length(x) - 1
let x0 = x[0,$&np2]
let x1 = x[1,$&np1]
let tv = time
let t0 = tv[0,$&np2]
let t1 = tv[1,$&np1]
let tc = t0 - x0*(t1 - t0)/(x1 - x0 + (x1 eq x0))
let m = (x0 lt 0)*(x1 ge 0)*(tc ge 20e-9)
let cnt = mean(m)*length(m)
if cnt lt 9
  echo "div2 bench: the core's CLK makes fewer than eight periods from 20 ns to 40 ns"
  quit 1
end
let fcore = (cnt - 1)/(vecmax(tc*m) - vecmin(tc*m + (1 - m)))
* the VCO core's CLK with VCTRL at VDD
let f_core_max_mhz = fcore/1e6
print f_core_max_mhz
set fcorev = $&fcore
* ---- run 2: the core powered down, the DUT on 1.1 x its speed: div8 must count above the
* ring's unstarved speed plus 10% at every corner (architecture: div8)
let tck = 1/(1.1*fcore)
let tr = 30e-12
let pw = tck/2 - tr
* RSTN rises with a falling edge of the CK source, half a period from any CK rise
let trel = 0.2e-9 + 4*tck + tck/2
let trel2 = trel + tr
let tstop = trel + 30*tck
set tckv = $&tck
alter @vpdns[pwl] = [ 0 $&vddc 1 $&vddc ]
alter @vck[pulse] = [ 0 $&vddc 0.2e-9 $&tr $&tr $&pw $&tck ]
alter @vrst[pwl] = [ 0 0 $&trel 0 $&trel2 $&vddc ]
save v(ck) v(q) v(rstn) i(vdut)
* 5 ps step: crossings interpolated from points at most 5 ps apart
tran 5p $&tstop
* the release: RSTN's rise at the DUT
meas tran trel when v(rstn)=$&half rise=1
let ta = trel + 3*$tckv
* rising crossings of CK and Q after ta (tc: crossing times, m: 1 at a rise), found on whole
* vectors, so that no measure fails when the stage stalls: then div_ok = 0 and t_toggle_ps is
* not printed
let tv = time
let np2 = length(tv) - 2
let np1 = length(tv) - 1
let t0 = tv[0,$&np2]
let t1 = tv[1,$&np1]
let x = v(ck) - half
let x0 = x[0,$&np2]
let x1 = x[1,$&np1]
let tc = t0 - x0*(t1 - t0)/(x1 - x0 + (x1 eq x0))
let mck = (x0 lt 0)*(x1 ge 0)*(tc ge ta)
let y = v(q) - half
let y0 = y[0,$&np2]
let y1 = y[1,$&np1]
let tq = t0 - y0*(t1 - t0)/(y1 - y0 + (y1 eq y0))
let mq = (y0 lt 0)*(y1 ge 0)*(tq ge ta)
let nck = mean(mck)*length(mck)
let nq = mean(mq)*length(mq)
if nck lt 21
  echo "div2 bench: CK makes fewer than 21 rises after the release"
  quit 1
end
let tck1 = vecmin(tc*mck + 1*(1 - mck))
let tck2 = vecmax(tc*mck)
let fck = (nck - 1)/(tck2 - tck1)
* CK at the DUT's input; at least 1.1 x f_core_max_mhz within 0.5%, or the run fails
let f_ck_mhz = fck/1e6
print f_ck_mhz
if fck lt 1.1*$fcorev*0.995
  echo "div2 bench: the test clock is not 1.1 x the core's fastest"
  quit 1
end
* Q's swing after ta
let aft = (tv ge ta)
let qmax = vecmax(v(q)*aft)
let qmin = vecmin(v(q)*aft + vddc*(1 - aft))
let div_ok = 0
if nq ge 11
  let tq1 = vecmin(tq*mq + 1*(1 - mq))
  let tq2 = vecmax(tq*mq)
  let period_ratio = ((tq2 - tq1)/(nq - 1))/((tck2 - tck1)/(nck - 1))
  let div_ok = (abs(period_ratio/2 - 1) lt 0.01)*(qmax gt 0.9*vddc)*(qmin lt 0.1*vddc)
  print period_ratio
end
* div_ok: 1 when, from the 3rd CK rise after the release to the run's end, Q swings rail to rail
* (10% / 90% of VDD) and makes one rise for every two CK rises: the mean periods of Q and CK
* 2.00 apart within 1%, over at least 10 Q periods
print div_ok
if div_ok gt 0
* Q toggles on every CK rise: its k-th transition after the release comes from the k-th CK rise
* (odd k: Q falls). t_toggle_ps: the CK rise, at the DUT's pin, to Q's VDD/2 crossing, the slower
* of Q's 11th (fall) and 12th (rise) transitions
  meas tran tdf trig v(ck) val=$&half td=$&trel rise=11 targ v(q) val=$&half td=$&trel cross=11
  meas tran tdr trig v(ck) val=$&half td=$&trel rise=12 targ v(q) val=$&half td=$&trel cross=12
  let t_toggle_ps = 1e12*max(tdf, tdr)
  print t_toggle_ps
* i_dut_ua: the DUT's mean supply current over the last 20 CK periods
  let t20 = tck2 - 20*$tckv
  meas tran iavg avg i(vdut) from=$&t20 to=$&tck2
  let i_dut_ua = -1e6*iavg
  print i_dut_ua
end
.endc
.end
