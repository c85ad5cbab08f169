citclk psel bench: the phase selector on the VCO core's own phases, loaded by a running div8
* Feeds measure/psel_post.tcl (psel_300.txt, psel_400.txt, psel_500.txt, psel_fast.txt,
* psel_rec.txt), which prints the phase step's figures at 300, 400 and 500 MHz, the pass-through
* at 1.1 x the ring's fastest, the recovery from illegal pointer states, psel's current at
* 400 MHz and psel_ok. The deck itself prints the core's frequencies and the VCTRL it found.
* About 460 MOSFETs (core 93, psel 221, div8 110, ibias 6, the fast phases' drivers 30) and six
* kit cells; 5.8 to 6.5 minutes a corner on one thread (schematic: signoff sim --schematic, bba15f8).
.include spice/div8.spice
.csparam vddc = {vdd}

vdd vdd 0 {vdd}
vcore vcore 0 {vdd}
* psel (the DUT) on its own supply: its current, CK's load (div8's CK input) among it
vpsel vpsel 0 {vdd}

* ---- the VCO core with its IFLOOR from ibias, PDN released at 2 ns through a kit buffer
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p
xib ibias nbcp istart ifloor vdd 0 ibias
rnbcp vdd nbcp 20k
ristart istart 0 10k
vpdns pdns 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
xbpdn pdns 0 0 vdd vdd pdn sky130_fd_sc_hd__buf_2
* VCTRL from vcs through 1 kohm (a staircase in run A, a level in the others; set in .control)
vcs vcs 0 pwl(0 0.7 1 0.7)
rcs vcs vctrl 1k
xvco vctrl pdn ifloor clk p0 p1 p2 p3 p4 vcore 0 vco_core
* CLK: one clkbuf_4 input plus 50 fF, as in the PLL
xclkl clk 0 0 vdd vdd clkl sky130_fd_sc_hd__clkbuf_4
cclk clk 0 50f

* ---- the DUT: ADV (the ctl's, REF domain) and RSTN (the sequencer's) through kit buffers
vadvs advs 0 pulse(0 0 1 50p 50p 1n 2n)
xbadv advs 0 0 vdd vdd adv sky130_fd_sc_hd__buf_2
vrsts rsts 0 pwl(0 0 1 0)
xbrst rsts 0 0 vdd vdd rstn sky130_fd_sc_hd__buf_2
* psel's phase inputs i0..i4: the core's P0..P4 through closed switches (1 ohm) in runs A, B and
* D; the fast phases of run C (below) in their place in run C
.model swp sw(vt={vdd/2} vh=0.05 ron=1 roff=1e12)
vcor cor 0 pwl(0 {vdd} 1 {vdd})
vfst fst 0 pwl(0 0 1 0)
sc0 p0 i0 cor 0 swp
sc1 p1 i1 cor 0 swp
sc2 p2 i2 cor 0 swp
sc3 p3 i3 cor 0 swp
sc4 p4 i4 cor 0 swp
xdut i0 i1 i2 i3 i4 adv rstn ck vpsel 0 psel
* CK drives a running div8 beside it (about 20 um: 3 fF of wire); FB and WIN loaded as in the
* div bench (the pfd's FB input, the ctl's flop input and 5 fF)
cwck ck 0 3f
xdiv ck rstn fb win vdd 0 div8
xfbl fb 0 0 vdd vdd fbll sky130_fd_sc_hd__inv_2
xwinl win 0 0 vdd vdd winll sky130_fd_sc_hd__inv_1
cwinl win 0 5f

* ---- illegal pointer states (run D): the five flops' D inputs forced through switches (50 ohm
* against minimum gates) while fon is high, P0's and P4's to fra and the others' to frb: all hot
* (both at VDD), none hot (both at 0), P0 and P4 hot (fra at VDD, frb at 0: the one state that
* selects two phases); off (1 Tohm) in the other runs
vfra fra 0 pwl(0 0 1 0)
vfrb frb 0 pwl(0 0 1 0)
vfon fon 0 pwl(0 0 1 0)
.model swf sw(vt={vdd/2} vh=0.05 ron=50 roff=1e12)
sx0 xdut.d0 fra fon 0 swf
sx1 xdut.d1 frb fon 0 swf
sx2 xdut.d2 frb fon 0 swf
sx3 xdut.d3 frb fon 0 swf
sx4 xdut.d4 fra fon 0 swf

* ---- run C, the pass-through above the ring's fastest. The core cannot run faster than its
* fastest (VCTRL = VDD), so the 1.1 x test clock is made as div.sp makes div8's: five ideal
* sources, 72 deg apart, at 1.1 x the core's fastest measured in run A, each through the core's
* own phase-driver chain typed out here (vcobuf's M9-M12: 2/1, then 4/2 in two fingers, from a
* 2/1 inverter standing for its B node) and 8 fF of wire (about 25 um, as vco_core.spice
* assumes), so that psel sees the phase drivers' real edges and source impedance. The sources
* sit at 0 (static) outside run C, and their switches are open.
vq0 q0 0 pulse(0 0 1 30p 30p 1n 2n)
vq1 q1 0 pulse(0 0 1 30p 30p 1n 2n)
vq2 q2 0 pulse(0 0 1 30p 30p 1n 2n)
vq3 q3 0 pulse(0 0 1 30p 30p 1n 2n)
vq4 q4 0 pulse(0 0 1 30p 30p 1n 2n)
.subckt phdrv IN PH VDD VSS
xb1 bb IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2 bb IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9 d bb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10 d bb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm11 PH d VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xm12 PH d VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=1.58 ps=3.16
.ends phdrv
xd0 q0 f0 vdd 0 phdrv
xd1 q1 f1 vdd 0 phdrv
xd2 q2 f2 vdd 0 phdrv
xd3 q3 f3 vdd 0 phdrv
xd4 q4 f4 vdd 0 phdrv
cwf0 f0 0 8f
cwf1 f1 0 8f
cwf2 f2 0 8f
cwf3 f3 0 8f
cwf4 f4 0 8f
sf0 f0 i0 fst 0 swp
sf1 f1 i1 fst 0 swp
sf2 f2 i2 fst 0 swp
sf3 f3 i3 fst 0 swp
sf4 f4 i4 fst 0 swp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let half = vddc/2
* ================= run A: the core's f(VCTRL). VCTRL 0.3 V for 40 ns (the start from power-down),
* then 50 mV levels of 20 ns up to 0.95 V, then VDD (the core makes 302 MHz at 0.4 V at ff_hot, so
* the levels start below it); each level's frequency from P0's rising VDD/2
* crossings in its last 15 ns (0 below about 130 MHz, or where the ring has not settled). Nothing is typed in per corner: runs B and D take the VCTRL of 300,
* 400 and 500 MHz from these levels (linear between the two around each), run C the fastest.
let nl = 15
let lv = vector(nl)
let le = vector(nl)
let k = 0
while k lt nl
  let lv[k] = 0.3 + 0.05*k
  let le[k] = 40e-9 + 20e-9*k
  let k = k + 1
end
let lv[nl-1] = vddc
let pwa = vector(4*nl)
let k = 0
while k lt nl
  let pwa[4*k] = le[k] - 20e-9 + 50e-12
  if k eq 0
    let pwa[0] = 0
  end
  let pwa[4*k+1] = lv[k]
  let pwa[4*k+2] = le[k]
  let pwa[4*k+3] = lv[k]
  let k = k + 1
end
let tsa = le[nl-1]
alter @vcs[pwl] = pwa
save v(p0)
tran 50p $&tsa
let x = v(p0) - half
let np2 = length(x) - 2
let np1 = length(x) - 1
let x0 = x[0,$&np2]
let x1 = x[1,$&np1]
let tv = time
let t0 = tv[0,$&np2]
let t1 = tv[1,$&np1]
let up = (x0 lt 0)*(x1 ge 0)
let tc = t0 - x0*(t1 - t0)/(x1 - x0 + (x1 eq x0))
let lf = vector(nl)
let k = 0
while k lt nl
  let ta = le[k] - 15e-9
  let tb = le[k]
  let m = up*(tc ge ta)*(tc lt tb)
  let cnt = mean(m)*length(m)
  let lf[k] = 0
  if cnt ge 3
    let lf[k] = (cnt - 1)/(vecmax(tc*m) - vecmin(tc*m + (1 - m)))
  end
  let k = k + 1
end
let f_core_max_mhz = lf[nl-1]/1e6
print f_core_max_mhz
let f_core_0v4_mhz = lf[2]/1e6
print f_core_0v4_mhz
let level_mhz = lf/1e6
print level_mhz
* VCTRL for 300, 400, 500 MHz
let tg = vector(3)
let tg[0] = 300e6
let tg[1] = 400e6
let tg[2] = 500e6
let vt = vector(3)
let j = 0
while j lt 3
  let vt[j] = 0
  let k = 1
  while k lt nl
    if vt[j] eq 0
      if lf[k] ge tg[j]
        if lf[k-1] lt tg[j]
          let vt[j] = lv[k-1] + (lv[k] - lv[k-1])*(tg[j] - lf[k-1])/(lf[k] - lf[k-1])
        end
      end
    end
    let k = k + 1
  end
  if vt[j] eq 0
    echo "psel bench: the core's levels do not bracket one of 300, 400 and 500 MHz"
    quit 1
  end
  let j = j + 1
end
let vctrl_300 = vt[0]
let vctrl_400 = vt[1]
let vctrl_500 = vt[2]
print vctrl_300 vctrl_400 vctrl_500
* each run makes a new plot, where these vectors are gone: the figures go on as variables
set vc300 = $&vctrl_300
set vc400 = $&vctrl_400
set vc500 = $&vctrl_500
let fmx = lf[nl-1]
set fmaxv = $&fmx
* ================= run B: the step, at 300, 400 and 500 MHz. RSTN released at 22 ns (P0
* selected until then; the ring settles within about 20 ns of PDN's fall); five ADV pulses, each
* 20 ns high (one REF period) and 8 ns low, from 30 ns: five steps, P0 -> P4 -> P3 -> P2 -> P1 -> P0, every switch of the ring once. The pulses
* are 28 ns apart (the product's are at least 100 ns apart; the synchroniser needs 3 CK periods
* of ADV low), not a whole number of CK periods, so they fall at different CK phases.
alter @vrsts[pwl] = [ 0 0 22e-9 0 22.05e-9 $&vddc ]
alter @vadvs[pulse] = [ 0 $&vddc 30e-9 50e-12 50e-12 20e-9 28e-9 5 ]
save v(ck) v(adv) v(rstn) i(vpsel) v(i0) v(i1) v(i2) v(i3) v(i4)
* 20 ps step: the crossings of 50 to 100 ps edges, interpolated (the step is read to about 1 ps)
alter @vcs[pwl] = [ 0 $vc300 1 $vc300 ]
tran 20p 175n
wrdata psel_300.txt v(ck) v(adv) v(rstn) i(vpsel) v(i0) v(i1) v(i2) v(i3) v(i4)
alter @vcs[pwl] = [ 0 $vc400 1 $vc400 ]
tran 20p 175n
wrdata psel_400.txt v(ck) v(adv) v(rstn) i(vpsel) v(i0) v(i1) v(i2) v(i3) v(i4)
alter @vcs[pwl] = [ 0 $vc500 1 $vc500 ]
tran 20p 175n
wrdata psel_500.txt v(ck) v(adv) v(rstn) i(vpsel) v(i0) v(i1) v(i2) v(i3) v(i4)
* ================= run D: illegal pointer states at 400 MHz, ADV low. RSTN released at 22 ns;
* all five flops' D forced hot from 26 to 32 ns, none hot from 42 to 48 ns, P0 and P4 hot from 58
* to 64 ns: after each release the flops hold the illegal state until their next clock edge, and
* the post script counts CK periods until exactly one flop is hot
alter @vcs[pwl] = [ 0 $vc400 1 $vc400 ]
alter @vadvs[pulse] = [ 0 0 1 50e-12 50e-12 1e-9 2e-9 ]
alter @vfon[pwl] = [ 0 0 26e-9 0 26.05e-9 $&vddc 32e-9 $&vddc 32.05e-9 0 42e-9 0 42.05e-9 $&vddc 48e-9 $&vddc 48.05e-9 0 58e-9 0 58.05e-9 $&vddc 64e-9 $&vddc 64.05e-9 0 ]
alter @vfra[pwl] = [ 0 $&vddc 37e-9 $&vddc 37.05e-9 0 53e-9 0 53.05e-9 $&vddc ]
alter @vfrb[pwl] = [ 0 $&vddc 37e-9 $&vddc 37.05e-9 0 ]
save v(ck) v(fon) v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4)
tran 10p 78e-9
wrdata psel_rec.txt v(ck) v(fon) v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4)
alter @vfon[pwl] = [ 0 0 1 0 ]
* ================= run C: the pass-through at 1.1 x the core's fastest (see the note at
* vq0): the core powered down, psel switched to the fast phases, the five fast sources 72 deg apart, RSTN released at 5 ns
alter @vpdns[pwl] = [ 0 $&vddc 1 $&vddc ]
alter @vcor[pwl] = [ 0 0 1 0 ]
alter @vfst[pwl] = [ 0 $&vddc 1 $&vddc ]
let fck = 1.1*$fmaxv
let f_test_mhz = fck/1e6
print f_test_mhz
let tck = 1/fck
let tr = 30e-12
let pw = tck/2 - tr
let ph = tck/5
let d0 = 1e-9
let d1 = d0 + ph
let d2 = d0 + 2*ph
let d3 = d0 + 3*ph
let d4 = d0 + 4*ph
alter @vq0[pulse] = [ 0 $&vddc $&d0 $&tr $&tr $&pw $&tck ]
alter @vq1[pulse] = [ 0 $&vddc $&d1 $&tr $&tr $&pw $&tck ]
alter @vq2[pulse] = [ 0 $&vddc $&d2 $&tr $&tr $&pw $&tck ]
alter @vq3[pulse] = [ 0 $&vddc $&d3 $&tr $&tr $&pw $&tck ]
alter @vq4[pulse] = [ 0 $&vddc $&d4 $&tr $&tr $&pw $&tck ]
* RSTN rises half a period from any CK rise, about 5 ns in
let trl = d0 + floor(5e-9/tck)*tck + tck/2
let trl2 = trl + 50e-12
alter @vrsts[pwl] = [ 0 0 $&trl 0 $&trl2 $&vddc ]
let tsc = trl + 48*tck
save v(f0) v(ck) v(fb) v(rstn)
tran 10p $&tsc
wrdata psel_fast.txt v(f0) v(ck) v(fb) v(rstn)
.endc
.end
