citclk vco bench: VCO core on a VCTRL staircase, loaded by div8 and the CLK load
* The VCO core (v2i, ring, vcobuf) with its real loads: CKDIV drives div8 (running, its FB
* loaded by one kit inverter standing for the PFD input), CLK drives one clkbuf_4 input plus
* 50 fF. IFLOOR comes from the ibias block, IBIAS fed 10 uA through 1 Mohm || 1 pF.
* VCTRL comes from a staircase source through 1 kohm (about 40 ps with the v2i's gate).
* PDN and RSTN come through kit buffers and release at 2 ns, so every run also shows the
* ring's start from its power-down preset.
*
* Three transient runs, each from the power-down operating point:
* 1. VCTRL = 0.4 V for 350 ns (the floor, 50 to 150 MHz: ten periods and more once PB has settled,
*    from 150 ns on); 100 ps step, enough for a frequency to 1%.
* 2. The staircase (built in .control, written to steps.txt: start, end, settling, VCTRL and
*    kind of each step): a 50 ns lead-in (settling from the power-down start, not measured),
*    then 5 mV steps across a window that holds 300 to 500 MHz with margin at this corner and
*    in mismatch, each 6 ns of settling plus five and a half periods (14 to 33 ns, see below);
*    the post script fails if the window does not reach past both ends; then 50 mV steps
*    of 16 ns up to 1.2 V (1.1 V among them), and VCTRL = VDD (fmax). 20 ps step: a 5 mV
*    step moves f by only 2.5%, and a freer step control (100 ps) scattered the points by
*    1-2%, which the 5 mV slopes multiply 40-fold.
* 3. The ring alone, unstarved (a second ring instance, PB at 0, NB at VDD, loaded by a
*    vcobuf like the core's), 25 ns: the divider must count above this speed plus 10%.
*    In runs 1 and 2 this instance sits in power-down, starvers off.
* The corner is known only from {vdd}: 1.62 V ss_cold, 1.8 V tt, 1.98 V ff_hot.
* Figures (measure/vco_post.tcl): f_at_0v4_mhz, f_at_1v1_mhz, kvco_mhz_per_v, kvco_dev_pct,
* fmax_mhz, vds_margin_mv, lock_v, vgs_lock_v, i_core_ua, f_unstarved_mhz, clk_rise_ps,
* ckdiv_rise_ps, kvco_slopes, and the curve in vco_curve.txt (VCTRL, MHz).
.include spice/div8.spice

.csparam vddc = {vdd}

* core supply alone on vcore; ibias, divider and bench cells on vddb
vcore vcore 0 {vdd}
vddb vddb 0 {vdd}

* IBIAS: 10 uA with 1 Mohm || 1 pF; the other ibias legs end in resistive loads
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

xdut vctrl pdn ifloor clk ckdiv vcore 0 vco_core

* loads
xdiv ckdiv rstn fb vddb 0 div8
xfbl fb 0 0 vddb vddb fbl sky130_fd_sc_hd__inv_2
xclkl clk 0 0 vddb vddb clkl sky130_fd_sc_hd__clkbuf_4
cclk clk 0 50f

* the ring alone, for its unstarved speed (run 3 only)
vupb upb 0 {vdd}
vunb unb 0 0
vupdns updns 0 pwl(0 {vdd} 1 {vdd})
xbupdn updns 0 0 vddb vddb updn sky130_fd_sc_hd__buf_2
xur upb unb updn urout vddb 0 ring
xub urout uclk uckdiv vddb 0 vcobuf
cuclk uclk 0 55f
cuckdiv uckdiv 0 7f

.control
set num_threads=1
* ---- the corner's fine window, from the supply
* The corner's 300 and 500 MHz points (schematic, nominal: ss_cold 0.76 and 0.90 V, tt 0.635
* and 0.735 V, ff_hot 0.62 and 0.70 V; the tt mismatch run moves them by up to 30 mV) with
* 45 mV or more each side. At 1.62 V the window also holds slow silicon hot (the crossings
* run, ss at 105 C: 300 MHz near 0.61 V, 460 MHz at 0.715 V), so it starts at 0.555 V. v300 and kest give each step's length: long enough for five and a
* half periods at the frequency that the step would have 80 MHz below the nominal line
* (at least 200 MHz), after 6 ns of settling.
if vddc lt 1.7
  let vlo = 0.555
  let vhi = 0.945
  let v300 = 0.76
  let kest = 1.4e9
else
  if vddc gt 1.9
    let vlo = 0.575
    let vhi = 0.745
    let v300 = 0.62
    let kest = 2.3e9
  else
    let vlo = 0.585
    let vhi = 0.785
    let v300 = 0.635
    let kest = 2.0e9
  end
end
* ---- build the staircase: tstart/tend/vc per step, and the PWL vector
let nfine = floor((vhi - vlo)/0.005 + 0.5) + 1
* a lead-in step at vlo - 5 mV (kind 4, not measured) settles the start from power-down
let ncoarse = 0
let v = floor(vhi/0.05) + 1
while v le 24
  let ncoarse = ncoarse + 1
  let v = v + 1
end
let nstep = 1 + nfine + ncoarse + 1
let ts = vector(nstep)
let te = vector(nstep)
let vs = vector(nstep)
let tsettle = vector(nstep)
let kind = vector(nstep)
let k = 0
let t = 0
let ts[k] = 0
let vs[k] = vlo - 0.005
let t = 50e-9
let te[k] = t
let tsettle[k] = 50e-9
let kind[k] = 4
let k = k + 1
let j = 0
while j lt nfine
  let ts[k] = t
  let vs[k] = vlo + 0.005*j
  let fsafe = 300e6 + (vs[k] - v300)*kest - 80e6
  if fsafe lt 200e6
    let fsafe = 200e6
  end
  let t = t + 6e-9 + 5.5/fsafe
  let tsettle[k] = 6e-9
  let kind[k] = 1
  let te[k] = t
  let k = k + 1
  let j = j + 1
end
let v = floor(vhi/0.05) + 1
while v le 24
  let ts[k] = t
  let vs[k] = 0.05*v
  let t = t + 16e-9
  let te[k] = t
  let tsettle[k] = 4e-9
  let kind[k] = 2
  let k = k + 1
  let v = v + 1
end
let ts[k] = t
let vs[k] = vddc
let t = t + 16e-9
let te[k] = t
let tsettle[k] = 4e-9
let kind[k] = 3
let tstop = t
* PWL: each level holds from ts to te; 50 ps ramps between levels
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
echo "vco bench: $&nstep steps, $&tstopns ns"
set wr_singlescale
set wr_vecnames
* ---- run 1: the floor, VCTRL = 0.4 V
save v(clk) v(ckdiv) i(vcore) v(vctrl) v(xdut.pb) v(xdut.xv2i.src) v(uclk) @m.xdut.xv2i.xm1.msky130_fd_pr__nfet_01v8[vdsat]
tran 100p 350n
wrdata vco_floor.txt v(clk) v(vctrl)
* ---- run 2: the staircase
alter @vcs[pwl] = pw
tran 20p $&tstop
let vdsat1 = @m.xdut.xv2i.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let vds1 = v(xdut.pb) - v(xdut.xv2i.src)
let vgs1 = v(vctrl) - v(xdut.xv2i.src)
wrdata vco.txt v(clk) v(ckdiv) i(vcore) v(vctrl) vds1 vdsat1 vgs1
* ---- run 3: the ring alone, unstarved
alter @vcs[pwl] = [ 0 0.4 1 0.4 ]
alter vupb dc = 0
alter vunb dc = $&vddc
alter @vupdns[pwl] = [ 0 $&vddc 1e-9 $&vddc 1.05e-9 0 ]
tran 10p 25n
wrdata vco_unst.txt v(uclk)
.endc
.end
