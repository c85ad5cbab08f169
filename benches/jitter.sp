citclk jitter bench: RMS period jitter of the VCO at 400 MHz, an ESTIMATE from .noise
* Prints period_rms_ps, an estimate (the stretch row vco_jitter, which gates nothing), and the
* figures behind it.
.include spice/div8.spice
* The held stage and the V-to-I stage are the SCHEMATIC's ring_stage and v2i (from build/xschem,
* netlisted by make), whatever core signoff simulates: the drawn core is one flat leaf, whose
* extracted netlist holds no stage to hold. With the core's schematic, signoff's cells define
* ring_stage and v2i first and ngspice ignores these copies ("redefinition ... ignored"): the
* same netlist, the same text. With the extracted core they are the only definitions. So
* period_rms_ps is an estimate on the schematic's stage and v2i, at the VCTRL where the simulated
* core (schematic or extracted) runs at 400 MHz.
.include build/xschem/ring_stage.spice
.include build/xschem/v2i.spice
.options sparse
.csparam vddc = {vdd}

vdd vdd 0 {vdd}
vdds vdds 0 {vdd}

* ---- the VCO core (as simulated), for the 400 MHz VCTRL (transient); its own supply, its floor
* from an ibias, PDN released at 2 ns through a kit buffer, VCTRL from a staircase through
* 1 kohm, loaded as in the PLL (CKDIV, the stand-in CK, by a running div8, CLK by one clkbuf_4
* input plus 50 fF)
vcore vcore 0 {vdd}
vddb vddb 0 {vdd}
iibc 0 ibiasc 10u
ribc ibiasc 0 1meg
cibc ibiasc 0 1p
xibc ibiasc nbcpc istartc ifloorc vddb 0 ibias
rnbcpc vddb nbcpc 20k
ristartc istartc 0 10k
vpdns pdns 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
xbpdn pdns 0 0 vddb vddb pdnc sky130_fd_sc_hd__buf_2
vrsts rsts 0 pwl(0 0 2n 0 2.05n {vdd})
xbrst rsts 0 0 vddb vddb rstnc sky130_fd_sc_hd__buf_2
vcs vcs 0 pwl(0 0.4 1u 0.4)
rcs vcs vctrlc 1k
xdut vctrlc pdnc ifloorc clk ph0 ph1 ph2 ph3 ph4 vcore 0 vco_core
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
xdiv ckdiv rstnc fb win vddb 0 div8
* WIN's load as in the PLL: the ctl's flop D input (one kit inv_1 input) and 5 fF of wire
xwinl win 0 0 vddb vddb winl sky130_fd_sc_hd__inv_1
cwin win 0 5f
xfbl fb 0 0 vddb vddb fbl sky130_fd_sc_hd__inv_2
xclkl clk 0 0 vddb vddb clkl sky130_fd_sc_hd__clkbuf_4
cclk clk 0 50f

* ---- the .noise estimate (the schematic's v2i and ring_stage): ngspice has no periodic noise
* analysis and its devices are silent in transient, so the period jitter is estimated from a
* .noise run, and the figure is labelled an estimate
* bias: ibias for the floor, v2i at the 400 MHz VCTRL (set in .control) through 1 kohm
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p
xib ibias nbcp istart ifloor vdd 0 ibias
rnbcp vdd nbcp 20k
ristart istart 0 10k
vctl vctls 0 0.7
rctl vctls vctrl 1k
vpdn pdn 0 0
xv2i vctrl pdn ifloor pb nb vdd 0 v2i
* the other four stages' starvers load PB and NB as in the ring
xl1 0 l1 pb nb 0 vdd vdd 0 ring_stage
xl2 0 l2 pb nb 0 vdd vdd 0 ring_stage
xl3 0 l3 pb nb 0 vdd vdd 0 ring_stage
xl4 0 l4 pb nb 0 vdd vdd 0 ring_stage
* PB and NB as seen by the stage: from the v2i (sw = 1) or from noiseless sources at the same
* voltages (run 2), to show the V-to-I stage's share
* (1 mohm and 1 Tohm are wires and openings here: their own noise is nil at these nodes)
vpbq pbq 0 1
vnbq nbq 0 0.5
rpb1 pb pbs 1m
rnb1 nb nbs 1m
rpb2 pbq pbs 1e12
rnb2 nbq nbs 1e12

* The stage under test, held at its switching point: OUT at VDD/2 through vhold, whose current is
* read through a unit transresistance (hout), in each half of the swing: IN at 0 (OUT rising, the
* PMOS starver charging) and IN at VDD (OUT falling, the NMOS starver discharging). Holding IN at
* the rail rather than mid-swing puts each input device fully on: slightly more current and less
* noise than the real edge's, a small optimism of this estimate.
vin vin 0 dc 0 ac 1
xs vin sout pbs nbs 0 vdd vdds 0 ring_stage
vhold sout hold 0
vmid hold 0 {vdd/2}
hout iout 0 vhold 1
rout iout 0 1meg

* R_vi alone, 10 uA through it: a lone R_vi-sized res_high_po, against a plain resistor of the
* same value (4kTR), to show that the poly resistor makes noise
irn 0 rn dc 10u ac 1
xrn rn 0 0 sky130_fd_pr__res_high_po W=1 L=13 mult=1 m=1
* and a plain resistor of the same value (set in the control part), whose noise is 4kTR exactly
irr 0 rr dc 0 ac 1
rrr rr 0 4.7k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let half = vddc/2
* The 400 MHz VCTRL is found here, nothing typed in per corner or inferred from {vdd}, in two
* transients from power-down.
* ---- pass 1 (100 ps step): 100 ns at 0.4 V (the start from power-down, not measured), then 50 mV
* steps of 25 ns (5 ns of settling) up to 1.2 V; the 400 MHz point is interpolated between the
* two steps around it
let nc = 17
let cts = vector(nc)
let cte = vector(nc)
let cvs = vector(nc)
let cts[0] = 0
let cte[0] = 100e-9
let cvs[0] = 0.4
let k = 1
while k lt nc
  let cts[k] = cte[k-1]
  let cte[k] = cts[k] + 25e-9
  let cvs[k] = 0.4 + 0.05*k
  let k = k + 1
end
let pwa = vector(4*nc)
let k = 0
while k lt nc
  let pwa[4*k] = cts[k]
  if k gt 0
    let pwa[4*k] = cts[k] + 50e-12
  end
  let pwa[4*k+1] = cvs[k]
  let pwa[4*k+2] = cte[k]
  let pwa[4*k+3] = cvs[k]
  let k = k + 1
end
let tstopa = cte[nc-1]
save v(clk)
alter @vcs[pwl] = pwa
tran 100p $&tstopa
* rising VDD/2 crossings of CLK (tc, where up is 1), found on whole vectors so that no meas can
* fail, then each step's frequency from those inside it after 5 ns: (n - 1) periods from the
* first to the last, 0 for fewer than three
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
let cf = vector(nc)
let vc4 = 0
let k = 1
while k lt nc
  let m = up*(tc ge (cts[k] + 5e-9))*(tc le cte[k])
  let cnt = mean(m)*length(m)
  let cf[k] = 0
  if cnt ge 3
    let cf[k] = (cnt - 1)/(vecmax(tc*m) - vecmin(tc*m + (1 - m)))
  end
  if vc4 eq 0
    if cf[k] ge 400e6
      let vc4 = cvs[k] - 0.025
      if cf[k-1] gt 0
        let vc4 = cvs[k-1] + (400e6 - cf[k-1])*(cvs[k] - cvs[k-1])/(cf[k] - cf[k-1])
      end
    end
  end
  let k = k + 1
end
if vc4 eq 0
  echo "jitter bench: the core does not reach 400 MHz below 1.2 V"
  quit 1
end
* ---- pass 2 (50 ps step): 100 ns 25 mV below, then nine 5 mV steps of 26 ns (6 ns of settling)
* from 20 mV below that point to 20 mV above; the 400 MHz VCTRL is interpolated between the two
* steps around it (a fine window that does not straddle 400 MHz stops the run with an error)
* (its step table in the const plot: a vector made in one transient's plot is not seen
* from the next one's)
set vc4v = "$&vc4"
setplot const
let vf0 = 0.005*floor($vc4v/0.005 + 0.5) - 0.02
let nfw = 10
let fts = vector(nfw)
let fte = vector(nfw)
let fvs = vector(nfw)
let fts[0] = 0
let fte[0] = 100e-9
let fvs[0] = vf0 - 0.005
let k = 1
while k lt nfw
  let fts[k] = fte[k-1]
  let fte[k] = fts[k] + 26e-9
  let fvs[k] = vf0 + 0.005*(k - 1)
  let k = k + 1
end
let pwb = vector(4*nfw)
let k = 0
while k lt nfw
  let pwb[4*k] = fts[k]
  if k gt 0
    let pwb[4*k] = fts[k] + 50e-12
  end
  let pwb[4*k+1] = fvs[k]
  let pwb[4*k+2] = fte[k]
  let pwb[4*k+3] = fvs[k]
  let k = k + 1
end
let tstopb = fte[nfw-1]
alter @vcs[pwl] = pwb
tran 50p $&tstopb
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
let ff = vector(nfw)
let vlock = 0
let k = 1
while k lt nfw
  let m = up*(tc ge (fts[k] + 6e-9))*(tc le fte[k])
  let cnt = mean(m)*length(m)
  let ff[k] = 0
  if cnt ge 3
    let ff[k] = (cnt - 1)/(vecmax(tc*m) - vecmin(tc*m + (1 - m)))
  end
  if k gt 1
    if vlock eq 0
      if ff[k-1] gt 0
        if ff[k-1] lt 400e6
          if ff[k] ge 400e6
            let vlock = fvs[k-1] + (400e6 - ff[k-1])*(fvs[k] - fvs[k-1])/(ff[k] - ff[k-1])
          end
        end
      end
    end
  end
  let k = k + 1
end
if vlock eq 0
  echo "jitter bench: the fine steps do not straddle 400 MHz (coarse point $vc4v V)"
  quit 1
end
* the VCTRL found, where the simulated core runs at 400 MHz
echo "vctrl_400_v = $&vlock"
set vlockv = "$&vlock"
alter vctl dc = $vlockv
* ---- the .noise estimate (its vectors in the const plot, which every later plot sees;
* the transients' save list is cleared, so that op and noise keep their own outputs)
delete all
setplot const
* one noise run: S_i (one-sided, A^2/Hz; the mean of the held source's noise spectrum over
* 100 MHz - 1 GHz: white, the 1/f part goes to long-term jitter, which the period hardly sees)
* and I (the held source's current) of the held stage, into variables; runs 0 and 1 with PB and
* NB from the v2i (IN at 0, then VDD), 2 and 3 from the noiseless sources
* (each noise run makes a spectrum plot and then a totals plot, which is left current:
* setplot previous reaches the spectrum)
let sres = vector(4)
let ires = vector(4)
let j = 0
while j lt 4
  if j eq 2
    alter vpbq dc = $vpbv
    alter vnbq dc = $vnbv
    alter rpb1 resistance = 1e12
    alter rnb1 resistance = 1e12
    alter rpb2 resistance = 1e-3
    alter rnb2 resistance = 1e-3
  end
  if j eq 1
    alter vin dc = $&vddc
  end
  if j eq 3
    alter vin dc = $&vddc
  end
  if j eq 2
    alter vin dc = 0
  end
  op
  let ih = i(vhold)
  set ihv = "$&ih"
  if j eq 0
    let vpbop = v(pb)
    let vnbop = v(nb)
    set vpbv = "$&vpbop"
    set vnbv = "$&vnbop"
  end
  noise v(iout) vin dec 20 1e6 1e10
  setplot previous
  let s = onoise_spectrum^2
  let f = frequency
  let n = length(f)
  let k = 0
  let acc = 0
  let cnt = 0
  while k lt n
    if f[k] ge 1e8
      if f[k] le 1e9
        let acc = acc + s[k]
        let cnt = cnt + 1
      end
    end
    let k = k + 1
  end
  let sv = acc/cnt
  set svv = "$&sv"
  setplot const
  let sres[j] = $svv
  let ires[j] = abs($ihv)
  let j = j + 1
end
* ---- R_vi alone: its voltage noise against a plain resistor's 4kTR, 1 to 10 MHz (white)
op
let rval = v(rn)/10e-6
set rvalv = "$&rval"
alter rrr resistance = $rvalv
noise v(rn) irn dec 10 1e6 1e7
setplot previous
let sr = mean(onoise_spectrum^2)
set srv = "$&sr"
setplot const
noise v(rr) irr dec 10 1e6 1e7
setplot previous
let sref = mean(onoise_spectrum^2)
set srefv = "$&sref"
setplot const
* ---- the figures, each checked. At any moment one stage of the starved ring is switching: its
* output node is charged by the starving current I through the transition, and the current's
* white noise (S_i) moves the charge delivered in a period T by sqrt(S_i T / 2). With the period
* set by that charge, sigma_T = sqrt(S_i T / 2) / I, the white-noise formula (each stage's own
* devices and the V-to-I stage's noise copied through PB and NB into the switching stage alike,
* since both act only through the charging current). Each edge of a period sees one half, so
* sigma_T^2 = (T/2) (S_rise/I_rise^2 + S_fall/I_fall^2) / 2, with T = 2.5 ns (400 MHz).
let tper = 2.5e-9
let ok = 1
let j = 0
while j lt 4
  if sres[j] le 0
    let ok = 0
  end
  if ires[j] le 1e-7
    let ok = 0
  end
  let j = j + 1
end
if ok eq 1
  let jit = sqrt(tper/2*(sres[0]/ires[0]^2 + sres[1]/ires[1]^2)/2)*1e12
  let jitl = sqrt(tper/2*(sres[2]/ires[2]^2 + sres[3]/ires[3]^2)/2)*1e12
  let ir = ires[0]*1e6
  let ifa = ires[1]*1e6
  let sr0 = sres[0]*1e24
  let sf0 = sres[1]*1e24
* the estimate; the same with PB and NB noiseless (the stage alone); I and S_i (pA^2/Hz) of each
* half, with the v2i
  echo "period_rms_ps = $&jit"
  echo "period_rms_local_ps = $&jitl"
  echo "i_rise_ua = $&ir"
  echo "i_fall_ua = $&ifa"
  echo "s_rise_pa2hz = $&sr0"
  echo "s_fall_pa2hz = $&sf0"
end
* R_vi's white noise over 4kTR (near 1), and its noise in nV/rtHz
let ratio = $srv/$srefv
if ratio gt 0
  let rnv = sqrt($srv)*1e9
  echo "rvi_noise_ratio = $&ratio"
  echo "rvi_noise_nv = $&rnv"
end
.endc
.end
