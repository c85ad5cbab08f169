citclk vco bench: VCO core on a VCTRL staircase that finds its own 300-500 MHz window, loaded by div8 and the CLK load
* Feeds measure/vco_post.tcl (steps_coarse.txt, vco_coarse.txt, steps.txt, vco.txt, v2i_dc.txt),
* which prints f_at_0v4_mhz, f_at_1v1_mhz, kvco_mhz_per_v, kvco_dev_pct, fmax_mhz, lock_v,
* i_core_ua, clk_rise_ps, ckdiv_rise_ps (the stand-in CK's rise), kvco_slopes, vgs_lock_v and vds_margin_mv, and writes
* the curve (vco_curve.txt: VCTRL, MHz).
.include spice/div8.spice
* The schematic v2i for run C (vgs_lock_v and vds_margin_mv). With the core's schematic,
* signoff's cells define v2i first and ngspice ignores this copy ("redefinition ... ignored"):
* the same netlist, the same text. With the extracted core this is the only v2i.
.include build/xschem/v2i.spice

.csparam vddc = {vdd}

* core supply alone on vcore; ibias, divider, bench cells and the v2i copy on vddb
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

* PDN high and RSTN low until 2 ns, through kit buffers, so every run also shows the ring's start
* from its power-down preset
vpdns pdns 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
xbpdn pdns 0 0 vddb vddb pdn sky130_fd_sc_hd__buf_2
vrsts rsts 0 pwl(0 0 2n 0 2.05n {vdd})
xbrst rsts 0 0 vddb vddb rstn sky130_fd_sc_hd__buf_2

* VCTRL: staircase source (replaced in .control) through 1 kohm (about 40 ps with the v2i's gate)
vcs vcs 0 pwl(0 0.4 1u 0.4)
rcs vcs vctrl 1k

* The VCO core, one drawn leaf (v2i, ring, vcobuf), as simulated: schematic or extracted. It is
* probed at its ports only (VCTRL, CLK, P0..P4 and its supply): the extracted core is flat, and
* holds none of the schematic's inner nets or device names.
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

* loads: CKDIV (the stand-in CK) drives div8 (running, its FB loaded by one kit inverter
* standing for the PFD input), CLK one clkbuf_4 input plus 50 fF
xdiv ckdiv rstn fb win vddb 0 div8
* WIN's load as in the PLL: the ctl's flop D input (one kit inv_1 input) and 5 fF of wire
xwinl win 0 0 vddb vddb winl sky130_fd_sc_hd__inv_1
cwin win 0 5f
xfbl fb 0 0 vddb vddb fbl sky130_fd_sc_hd__inv_2
xclkl clk 0 0 vddb vddb clkl sky130_fd_sc_hd__clkbuf_4
cclk clk 0 50f

* run C: vgs_lock_v and vds_margin_mv need the v2i NMOS's source node and its V_DSsat, which the
* extracted core does not hold: a schematic v2i held beside the core (xv2s), its floor from a
* second ibias (as the core's), PDN low
iib2 0 ibias2 10u
rib2 ibias2 0 1meg
xib2 ibias2 nbcp2 istart2 ifloor2 vddb 0 ibias
rnbcp2 vddb nbcp2 20k
ristart2 istart2 0 10k
vvs vvs 0 0.7
xv2s vvs 0 ifloor2 pbs nbs vddb 0 v2i

* the KLU solver: this ngspice's default here is Sparse 1.3; KLU solves the same matrices in about
* 13% less time on the extracted netlists (vco bench at tt 102 s against 119 s, the pll bench's
* first 0.6 us 107 s against 122 s, one thread each)
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let half = vddc/2
* the fine window's step (measure/vco_post.tcl checks the same spacing). 10 mV in place of 5 mV
* halves run B (CI's time); at tt K_VCO at 400 MHz read 1322.8 against 1323 MHz/V and
* kvco_dev_pct 5.49 against 5.69% (CI runs of 51fff4f and 3410aa7; the 5 mV slopes carry twice
* the points' scatter).
let dvf = 0.01
* Nothing here is typed in per corner, and nothing is inferred from {vdd}: the deck finds the
* core's 300 and 500 MHz points itself, in two transient runs from the power-down operating point.
* ================= run A: the floor, then the coarse 50 mV steps and VDD (100 ps step;
* steps_coarse.txt and vco_coarse.txt): VCTRL = 0.4 V for 350 ns (the floor, tens to a few
* hundred MHz: PB settles slowly at that current, so the floor is measured from 150 ns on), then
* 50 mV steps of 25 ns (5 ns of settling) from 0.45 to 1.2 V (1.1 V among them), then VCTRL = VDD
* (fmax)
* step table: start, end, settling (s), VCTRL, kind (5 floor, 2 coarse, 3 VDD)
let nca = 18
let cts = vector(nca)
let cte = vector(nca)
let cvs = vector(nca)
let cst = vector(nca)
let ckd = vector(nca)
let cts[0] = 0
let cte[0] = 350e-9
let cvs[0] = 0.4
let cst[0] = 150e-9
let ckd[0] = 5
let k = 1
while k lt nca
  let cts[k] = cte[k-1]
  let cte[k] = cts[k] + 25e-9
  let cvs[k] = 0.4 + 0.05*k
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
* the 300 and 500 MHz points, between the first step at or above each and the one below it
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
    if cf[k] ge 500e6
      let v500 = cvs[k]
      if k gt 0
        let v500 = cvs[k] - 0.05
        if cf[k-1] gt 0
          let v500 = cvs[k-1] + (500e6 - cf[k-1])*(cvs[k] - cvs[k-1])/(cf[k] - cf[k-1])
        end
      end
    end
  end
  let k = k + 1
end
* not reached below 1.2 V: the window ends at 1.2 V, and the post script fails on it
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
* at most 51 fine steps (0.5 V); a wider window fails in the post script
if vhi - vlo gt 0.5
  let vhi = vlo + 0.5
end
let v300mv = v300*1e3
let v500mv = v500*1e3
echo "vco bench: coarse 300 MHz at $&v300mv mV, 500 MHz at $&v500mv mV"
* ================= run B: the fine window (20 ps step; steps.txt and vco.txt): a 100 ns lead-in
* 10 mV below the window (the start from power-down, not measured: near 300 MHz at tt the ring's
* first edge comes about 45 ns after PDN falls, as PB and NB slew, and it settles by 80 ns), then
* 10 mV steps from 20 mV below the 300 MHz point to 20 mV above the 500 MHz point (the coarse
* points' error is a few mV: the curve's bend between two 50 mV points, and the two runs' step
* control). The curve may be flat near 300 MHz (ss at 1.62 V and 105 C: 300 to 307 MHz from
* 0.4 to 0.5 V), so no straight line between the 300 and 500 MHz points stands in; the post
* script fails if the window does not reach past both ends.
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
* each step: 6 ns of settling plus five and a half periods at the frequency that the coarse
* points give it (interpolated between the two around it, or along the first two below 0.45 V)
* less 40 MHz, and at least 150 MHz (so too next to a coarse step that did not count)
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
echo "vco bench: $&nfine fine steps, $&tstopns ns"
save v(clk) v(ckdiv) i(vcore) v(vctrl)
alter @vcs[pwl] = pw
* 20 ps step: a 10 mV step moves f by 4 to 6%, and a freer step control (100 ps) scattered the
* points by 1-2%
tran 20p $&tstop
wrdata vco.txt v(clk) v(ckdiv) i(vcore) v(vctrl)
* ================= run C: the schematic v2i's operating point over VCTRL (core in power-down),
* swept by .dc (v2i_dc.txt): the v2i is a DC stage, so its schematic's operating point at the
* core's measured lock VCTRL stands in for the drawn one's
save v(vvs) v(pbs) v(xv2s.src) @m.xv2s.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xv2s.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xv2s.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
dc vvs 0.3 1.2 0.005
let vgs = v(vvs) - v(xv2s.src)
let vds = v(pbs) - v(xv2s.src)
let vdsat = @m.xv2s.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
* gm of M1 and the resistance below its source (R_vi and the foot switch), for gm R_vi
let gm = @m.xv2s.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let rvi = v(xv2s.src)/@m.xv2s.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata v2i_dc.txt vgs vds vdsat gm rvi
.endc
.end
