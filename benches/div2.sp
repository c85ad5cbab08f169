citclk div2 bench: one TSPC stage clocked at 2.2 GHz through a kit clock buffer, loaded by the next stage
* One div2 (the DUT, on its own supply), its CK from a pulse source through a clkbuf_4 (real
* edges, real source impedance), its Q driving the CK input of a second div2, as in div8.
* 2.2 GHz: div8 must count above the ring's unstarved speed plus 10% at every corner, and the
* extracted VCO core's fastest is about 1300 / 790 / 1810 MHz at tt / ss_cold / ff_hot (div
* bench, f_core_max_mhz), so 1.1 x 1810 = 1990 MHz is the most any corner asks of the first
* stage; 2.2 GHz adds 10% for the crossings. One clock at every corner: nothing is inferred
* from the corner.
* RSTN (through a kit buffer) is low for 2 ns, Q held at 1, and rises with a falling edge of
* the CK source, half a period from any CK rise; then Q must toggle on every CK rise: its
* k-th transition after the release comes from the k-th CK rise (odd k: Q falls).
* Figures: div_ok (1 when, from the 3rd CK rise after the release to the run's end, Q swings
* rail to rail (10% / 90% of VDD) and makes one rise for every two CK rises: the mean periods
* of Q and CK 2.00 apart within 1%, over at least 10 Q periods), f_ck_mhz (the CK frequency at
* the DUT's input), t_toggle_ps (the CK rise, at the DUT's pin, to Q's VDD/2 crossing: the
* slower of Q's 11th (fall) and 12th (rise) transitions after the release), i_dut_ua (the
* DUT's mean supply current over the last 20 CK periods).
* The crossings are found on whole vectors (as in the div bench), so that no measure fails
* when the stage stalls: then div_ok = 0 and t_toggle_ps is not printed.
.csparam vddc = {vdd}

vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* CK: 2.2 GHz (454.5 ps), 30 ps edges at the source; clkbuf_4 gives the DUT its real edges
vck ck_src 0 pulse(0 {vdd} 0.2n 30p 30p 197.3p 454.5p)
xck ck_src 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_4
* RSTN released with the source's 5th falling edge (0.2n + 4 x 454.5p + 227.3p = 2.245 ns)
vrst rstn_src 0 pwl(0 0 2.245n 0 2.275n {vdd})
xrst rstn_src 0 0 vdd vdd rstn sky130_fd_sc_hd__buf_2

xdut ck rstn q vdd_dut 0 div2
xnext q rstn q2 vdd 0 div2

.control
set num_threads=1
let half = vddc/2
let tck = 454.5e-12
* 5 ps step: CK's and Q's crossings are interpolated from points at most 5 ps apart
save v(ck) v(q) v(rstn) i(vdut)
tran 5p 16n
* the release: RSTN's rise at the DUT
meas tran trel when v(rstn)=$&half rise=1
let ta = trel + 3*tck
* rising crossings of CK and Q after ta, on whole vectors (tc: crossing times, up: 1 at a rise)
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
let f_ck_mhz = (nck - 1)/(tck2 - tck1)/1e6
print f_ck_mhz
* Q's swing after ta
let aft = (tv ge ta)
let qmax = vecmax(v(q)*aft)
let qmin = vecmin(v(q)*aft + vddc*(1 - aft))
let div_ok = 0
if nq ge 11
  let tq1 = vecmin(tq*mq + 1*(1 - mq))
  let tq2 = vecmax(tq*mq)
  let ratio = ((tq2 - tq1)/(nq - 1))/((tck2 - tck1)/(nck - 1))
  let div_ok = (abs(ratio/2 - 1) lt 0.01)*(qmax gt 0.9*vddc)*(qmin lt 0.1*vddc)
  print ratio
end
print div_ok
if div_ok gt 0
  meas tran tdf trig v(ck) val=$&half td=$&trel rise=11 targ v(q) val=$&half td=$&trel cross=11
  meas tran tdr trig v(ck) val=$&half td=$&trel rise=12 targ v(q) val=$&half td=$&trel cross=12
  let t_toggle_ps = 1e12*max(tdf, tdr)
  print t_toggle_ps
  let t20 = tck2 - 20*tck
  meas tran iavg avg i(vdut) from=$&t20 to=$&tck2
  let i_dut_ua = -1e6*iavg
  print i_dut_ua
end
.endc
.end
