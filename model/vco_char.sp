citclk model bench, VCO deck: the VCO core's f(VCTRL) from 0 V to VDD for the model
* Feeds model/run.tcl (steps_coarse.txt, vco_coarse.txt, steps.txt, vco.txt): the vco bench's
* circuit (benches/vco.sp) and its two passes, reshaped for what the model needs, the whole
* range at little cost and the span from the lock point to the start point finely.
.include spice/div8.spice

.csparam vddc = {vdd}

* core supply alone on vcore; ibias, divider and bench cells on vddb
vcore vcore 0 {vdd}
vddb vddb 0 {vdd}

* IFLOOR from the ibias block, IBIAS 10 uA with 1 Mohm || 1 pF; the other legs end in resistive
* loads
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p
xib ibias nbcp istart ifloor vddb 0 ibias
rnbcp vddb nbcp 20k
ristart istart 0 10k

* PDN high and RSTN low until 2 ns, through kit buffers
vpdns pdns 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
xbpdn pdns 0 0 vddb vddb pdn sky130_fd_sc_hd__buf_2
vrsts rsts 0 pwl(0 0 2n 0 2.05n {vdd})
xbrst rsts 0 0 vddb vddb rstn sky130_fd_sc_hd__buf_2

* VCTRL: staircase source (replaced in .control) through 1 kohm
vcs vcs 0 pwl(0 0.4 1u 0.4)
rcs vcs vctrl 1k

xdut vctrl pdn ifloor clk ph0 ph1 ph2 ph3 ph4 vcore 0 vco_core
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
xpsel ph0 0 0 vddb vddb ckdiv sky130_fd_sc_hd__clkbuf_4

* loads: CKDIV (the stand-in CK) drives div8 (its FB loaded by one kit inverter), CLK one
* clkbuf_4 input plus 50 fF
xdiv ckdiv rstn fb win vddb 0 div8
* WIN's load as in the PLL: the ctl's flop D input (one kit inv_1 input) and 5 fF of wire
xwinl win 0 0 vddb vddb winl sky130_fd_sc_hd__inv_1
cwin win 0 5f
xfbl fb 0 0 vddb vddb fbl sky130_fd_sc_hd__inv_2
xclkl clk 0 0 vddb vddb clkl sky130_fd_sc_hd__clkbuf_4
cclk clk 0 50f

* the KLU solver: this ngspice's default here is Sparse 1.3; KLU solves the same matrices in about
* 13% less time on the extracted netlists (vco bench at tt 102 s against 119 s, the pll bench's
* first 0.6 us 107 s against 122 s, one thread each)
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let half = vddc/2
* the fine window's step. 20 mV: the model's table is linear between its points, and at tt (CI's
* parameters of d7d8cd9) every other 10 mV point left out moved the model's lock time by
* 0.001 ns and its phase margin by 0.003 deg; 20 mV halves run B.
let dvf = 0.02
* ================= run A: the floor, then the coarse 50 mV steps and VDD (100 ps step;
* steps_coarse.txt and vco_coarse.txt)
* step table: start, end, settling (s), VCTRL, kind (5 floor, 2 coarse, 3 VDD)
* floor levels (kind 5): VCTRL, start, end, settling (ns): 0 V (0-300 ns, read from 120 ns: the
* floor's PB settles slowly), 0.15 V (300-480 ns), 0.3 V (480-640 ns), 0.4 V (640-780 ns),
* 0.45 V (780-830 ns); then 50 mV coarse steps of 25 ns (5 ns of settling, kind 2) from 0.5 to
* 1.2 V, and VDD (kind 3). In the model's table (measure/model_post.tcl) a step whose window holds
* fewer than five periods gives no point; the 0 V level must give one.
let nca = 21
let cts = vector(nca)
let cte = vector(nca)
let cvs = vector(nca)
let cst = vector(nca)
let ckd = vector(nca)
compose flv values 0 0.15 0.3 0.4 0.45
compose fls values 0 300e-9 480e-9 640e-9 780e-9
compose fle values 300e-9 480e-9 640e-9 780e-9 830e-9
compose flt values 120e-9 30e-9 30e-9 20e-9 10e-9
let k = 0
while k lt 5
  let cts[k] = fls[k]
  let cte[k] = fle[k]
  let cvs[k] = flv[k]
  let cst[k] = flt[k]
  let ckd[k] = 5
  let k = k + 1
end
while k lt nca
  let cts[k] = cte[k-1]
  let cte[k] = cts[k] + 25e-9
  let cvs[k] = 0.5 + 0.05*(k - 5)
  let cst[k] = 5e-9
  let ckd[k] = 2
  let k = k + 1
end
let cvs[nca-1] = vddc
let ckd[nca-1] = 3
let tstopa = cte[nca-1]
* PWL: each level holds from its start to its end; 50 ps ramps between levels
let pwa = vector(4*nca)
let k = 0
while k lt nca
  let pwa[4*k] = cts[k]
  if k gt 0
    let pwa[4*k] = cts[k] + 50e-12
  end
  let pwa[4*k+1] = cvs[k]
  let pwa[4*k+2] = cte[k]
  let pwa[4*k+3] = cvs[k]
  let k = k + 1
end
echo "tstart_ns tend_ns tsettle_ns vctrl kind" > steps_coarse.txt
let k = 0
while k lt nca
  let a = cts[k]*1e9
  let b = cte[k]*1e9
  let c = cst[k]*1e9
  let d = cvs[k]
  let e = ckd[k]
  echo "$&a $&b $&c $&d $&e" >> steps_coarse.txt
  let k = k + 1
end
save v(clk) v(vctrl)
alter @vcs[pwl] = pwa
tran 100p $&tstopa
wrdata vco_coarse.txt v(clk) v(vctrl)
* each step's frequency from the rising VDD/2 crossings of CLK inside its window (after its
* settling), interpolated as the post script does: (n - 1) periods over the time from the
* first to the last; 0 when the window holds fewer than three (below about 100 MHz). The
* crossings are found on whole vectors (tc: every interpolated crossing time, up: 1 where
* CLK rises through VDD/2), so no meas can fail and print an error.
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
let cf = vector(nca)
let k = 0
while k lt nca
  let m = up*(tc ge (cts[k] + cst[k]))*(tc le cte[k])
  let cnt = mean(m)*length(m)
  let cf[k] = 0
  if cnt ge 3
    let cf[k] = (cnt - 1)/(vecmax(tc*m) - vecmin(tc*m + (1 - m)))
  end
  let k = k + 1
end
* the 300 and 520 MHz points, between the first step at or above each and the one below it
* (a point below that is not measured counts as that step less 50 mV)
let v300 = 0
let v500 = 0
let k = 0
while k lt nca - 1
  if v300 eq 0
    if cf[k] ge 300e6
      let v300 = cvs[k]
      if k gt 0
        let v300 = cvs[k] - 0.05
        if cf[k-1] gt 0
          let v300 = cvs[k-1] + (300e6 - cf[k-1])*(cvs[k] - cvs[k-1])/(cf[k] - cf[k-1])
        end
      end
    end
  end
  if v500 eq 0
    if cf[k] ge 520e6
      let v500 = cvs[k]
      if k gt 0
        let v500 = cvs[k] - 0.05
        if cf[k-1] gt 0
          let v500 = cvs[k-1] + (520e6 - cf[k-1])*(cvs[k] - cvs[k-1])/(cf[k] - cf[k-1])
        end
      end
    end
  end
  let k = k + 1
end
* not reached below 1.2 V: the window ends at 1.2 V, and model/run.tcl fails on it
if v500 eq 0
  let v500 = 1.2
end
if v300 eq 0
  let v300 = v500 - 0.05
end
if v500 - v300 lt 0.01
  let v500 = v300 + 0.01
end
let vlo = dvf*floor((v300 - 0.02)/dvf + 1e-6)
let vhi = dvf*ceil((v500 + 0.02)/dvf - 1e-6)
* at most 26 fine steps (0.5 V)
if vhi - vlo gt 0.5
  let vhi = vlo + 0.5
end
let v300mv = v300*1e3
let v500mv = v500*1e3
echo "vco char: coarse 300 MHz at $&v300mv mV, 520 MHz at $&v500mv mV"
* ================= run B: the fine window (20 ps step; steps.txt and vco.txt): a 100 ns lead-in
* 20 mV below the window, then 20 mV steps from 20 mV below the coarse 300 MHz point to 20 mV
* above the 520 MHz point (every lock point and start point of the three corners lies in 300 to
* 520 MHz)
let nfine = floor((vhi - vlo)/dvf + 0.5) + 1
let nstep = 1 + nfine
let ts = vector(nstep)
let te = vector(nstep)
let vs = vector(nstep)
let tsettle = vector(nstep)
let kind = vector(nstep)
let ts[0] = 0
let vs[0] = vlo - dvf
let te[0] = 100e-9
let tsettle[0] = 100e-9
let kind[0] = 4
let t = 100e-9
let k = 1
while k lt nstep
  let ts[k] = t
  let vs[k] = vlo + dvf*(k - 1)
* each step: 6 ns of settling plus five and a half periods at the coarse points' frequency less
* 40 MHz (at least 150 MHz)
  let j = 0
  while j lt nca - 3
    if vs[k] gt cvs[j+1]
      let j = j + 1
    else
      break
    end
  end
  let fsafe = cf[j] + (vs[k] - cvs[j])*(cf[j+1] - cf[j])/(cvs[j+1] - cvs[j]) - 40e6
  if cf[j] eq 0
    let fsafe = 0
  end
  if cf[j+1] eq 0
    let fsafe = 0
  end
  if fsafe lt 150e6
    let fsafe = 150e6
  end
  let t = t + 6e-9 + 5.5/fsafe
  let te[k] = t
  let tsettle[k] = 6e-9
  let kind[k] = 1
  let k = k + 1
end
let tstop = t
let pw = vector(4*nstep)
let k = 0
while k lt nstep
  let pw[4*k] = ts[k]
  if k gt 0
    let pw[4*k] = ts[k] + 50e-12
  end
  let pw[4*k+1] = vs[k]
  let pw[4*k+2] = te[k]
  let pw[4*k+3] = vs[k]
  let k = k + 1
end
echo "tstart_ns tend_ns tsettle_ns vctrl kind" > steps.txt
let k = 0
while k lt nstep
  let a = ts[k]*1e9
  let b = te[k]*1e9
  let c = tsettle[k]*1e9
  let d = vs[k]
  let e = kind[k]
  echo "$&a $&b $&c $&d $&e" >> steps.txt
  let k = k + 1
end
let tstopns = tstop*1e9
echo "vco char: $&nfine fine steps, $&tstopns ns"
save v(clk) v(ckdiv) i(vcore) v(vctrl)
alter @vcs[pwl] = pw
tran 20p $&tstop
* model/run.tcl takes each step's frequency as the vco bench's post script does
* (vco_post::step_freq) and the curve as it does (vco_post::curve)
wrdata vco.txt v(clk) v(ckdiv) i(vcore) v(vctrl)
.endc
.end
