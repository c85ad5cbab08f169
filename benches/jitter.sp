citclk jitter bench: RMS period jitter of the VCO at 400 MHz, an ESTIMATE from .noise
* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* period jitter is estimated from a .noise run, and the figure is labelled an estimate.
*
* How the estimate is formed. At any moment one stage of the starved ring is switching: its
* output node is charged by the starving current I through the transition, and the current's
* white noise (one-sided PSD S_i, A^2/Hz) moves the charge delivered in a period T by
* sqrt(S_i T / 2). With the period set by that charge, sigma_T = sqrt(S_i T / 2) / I, the
* white-noise formula (each stage's own devices and the V-to-I stage's noise copied through
* PB and NB into the switching stage alike, since both act only through the charging current).
* S_i and I are taken with one ring_stage held at its switching point, OUT at VDD/2 by a
* source whose current is read through a unit transresistance (hout), in each half of the
* swing: IN at 0 (OUT rising, the PMOS starver charging) and IN at VDD (OUT falling, the NMOS
* starver discharging). I is the held source's current, S_i the mean of its noise spectrum
* over 100 MHz to 1 GHz (white; the 1/f part goes to long-term jitter, which the period
* hardly sees). Each edge of a period sees one half, so
* sigma_T^2 = (T/2) (S_rise/I_rise^2 + S_fall/I_fall^2) / 2, with T = 2.5 ns (400 MHz).
* Holding IN at the rail rather than mid-swing puts each input device fully on: slightly
* more current and less noise than the real edge's, a small optimism of this estimate.
* PB and NB come from the real v2i at the corner's lock VCTRL (from the vco bench:
* 0.83 V at ss_cold, 0.70 V at tt, 0.66 V at ff_hot, told apart by {vdd}), its floor from
* the ibias block. A second run holds PB and NB with noiseless sources at the same voltages,
* to show the V-to-I stage's share. A lone R_vi-sized res_high_po is run through .noise too,
* against a plain resistor of the same value (4kTR), to show that the poly resistor makes
* noise (rvi_noise_ratio: its white noise over 4kTR, near 1).
* Figures: period_rms_ps (the estimate), period_rms_local_ps (PB and NB noiseless: the stage
* alone), i_rise_ua, i_fall_ua, s_rise_pa2hz, s_fall_pa2hz (S_i in pA^2/Hz, with the v2i),
* rvi_noise_ratio (white noise over 4kTR), rvi_noise_nv (its noise, nV/rtHz).
.include spice/ring.spice
.options sparse
.csparam vddc = {vdd}
.param vlock = {vdd < 1.7 ? 0.83 : (vdd > 1.9 ? 0.66 : 0.70)}

vdd vdd 0 {vdd}
vdds vdds 0 {vdd}

* bias: ibias for the floor, v2i at the lock VCTRL through 1 kohm
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p
xib ibias nbcp istart ifloor vdd 0 ibias
rnbcp vdd nbcp 20k
ristart istart 0 10k
vctl vctls 0 {vlock}
rctl vctls vctrl 1k
vpdn pdn 0 0
xv2i vctrl pdn ifloor pb nb vdd 0 v2i
* the other four stages' starvers load PB and NB as in the ring
xl1 0 l1 pb nb 0 vdd vdd 0 ring_stage
xl2 0 l2 pb nb 0 vdd vdd 0 ring_stage
xl3 0 l3 pb nb 0 vdd vdd 0 ring_stage
xl4 0 l4 pb nb 0 vdd vdd 0 ring_stage
* PB and NB as seen by the stage: from the v2i (sw = 1) or from noiseless sources (run 2)
* (1 mohm and 1 Tohm are wires and openings here: their own noise is nil at these nodes)
vpbq pbq 0 1
vnbq nbq 0 0.5
rpb1 pb pbs 1m
rnb1 nb nbs 1m
rpb2 pbq pbs 1e12
rnb2 nbq nbs 1e12

* the stage under test: IN at a rail, OUT held at VDD/2 through vhold, its current read by hout
vin vin 0 dc 0 ac 1
xs vin sout pbs nbs 0 vdd vdds 0 ring_stage
vhold sout hold 0
vmid hold 0 {vdd/2}
hout iout 0 vhold 1
rout iout 0 1meg

* R_vi alone, 10 uA through it, for the resistor's noise
irn 0 rn dc 10u ac 1
xrn rn 0 0 sky130_fd_pr__res_high_po W=1 L=13 mult=1 m=1
* and a plain resistor of the same value (set in the control part), whose noise is 4kTR exactly
irr 0 rr dc 0 ac 1
rrr rr 0 4.7k

.control
set num_threads=1
* one noise run: S_i (mean over 100 MHz - 1 GHz) and I of the held stage, into variables
* (ngspice numbers its noise plots noise1, noise3, ... : one spectrum plot and one total each)
let np = 1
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
  set pn = "noise$&np"
  setplot $pn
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
  let np = np + 2
  let j = j + 1
end
* ---- R_vi alone: its voltage noise against a plain resistor's 4kTR, 1 to 10 MHz (white)
op
let rval = v(rn)/10e-6
set rvalv = "$&rval"
alter rrr resistance = $rvalv
noise v(rn) irn dec 10 1e6 1e7
set pn = "noise$&np"
setplot $pn
let sr = mean(onoise_spectrum^2)
set srv = "$&sr"
setplot const
let np = np + 2
noise v(rr) irr dec 10 1e6 1e7
set pn = "noise$&np"
setplot $pn
let sref = mean(onoise_spectrum^2)
set srefv = "$&sref"
setplot const
* ---- the figures, each checked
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
  echo "period_rms_ps = $&jit"
  echo "period_rms_local_ps = $&jitl"
  echo "i_rise_ua = $&ir"
  echo "i_fall_ua = $&ifa"
  echo "s_rise_pa2hz = $&sr0"
  echo "s_fall_pa2hz = $&sf0"
end
let ratio = $srv/$srefv
if ratio gt 0
  let rnv = sqrt($srv)*1e9
  echo "rvi_noise_ratio = $&ratio"
  echo "rvi_noise_nv = $&rnv"
end
.endc
.end
