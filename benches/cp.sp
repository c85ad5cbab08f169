citclk cp bench: pfd and cp, DC currents at the lock voltage, coincident pulses
* REF, FB and RSTN come from ideal sources through kit buffers (real edges, real
* source impedance). NBCP comes from the ibias block, fed 10 uA through
* 1 Mohm || 1 pF. OUT is held by a source at the corner's lock voltage (picked
* from {vdd}: 0.7 V at 1.8 V, 1.0 V at 1.62 V, 0.5 V at 1.98 V), so that each
* current into OUT is the settled DC current of one switch (design review DR-4).
* The lpf is not the cp's load here (OUT is held); it gets an AC check of its
* own, the filter values that the model needs.
* Sequence (ns):
*    10  REF rises, UP held on; OUT at the lock voltage, then 0.45 .. 1.1 V in
*        8 ns steps (30-78), PDN high 80-88 (both switches off)
*    92  FB rises: reset
*   110  FB rises, DN held on; the same OUT steps (130-178), PDN high 180-188
*   192  REF rises: reset
*   210 .. 290  REF and FB rise together every 20 ns: five coincident UP/DN
*        pulses; the figures take the last three (t_rst) and the last two
*        (charge), after the buffer in the cp has settled from the held states
* Figures (measure/cp_post.tcl): i_up_ua, i_dn_ua, t_rst_ps, spo_ps,
* spo_abs_ps, q_up_fc, q_dn_fc, q_net_fc, q_up_rel_pct, q_dn_rel_pct,
* i_mismatch_max_pct, i_tail_pdn_na; from ngspice: lpf_rp_kohm, lpf_cp_pf,
* lpf_c2_pf, and the stability of the cp's unity-gain buffer (a feedback
* amplifier): buf_pm_deg, buf_ugf_hz, buf_dc_gain_db from an .ac run in the
* idle state.
* Integration is gear: with the trapezoidal rule the current of the source
* that holds OUT rings from step to step.

.param vlk = {vdd < 1.7 ? 1.0 : (vdd > 1.9 ? 0.5 : 0.7)}

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* stimuli through kit buffers (bench supply VDDB)
vrefs refs 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 192n 0 192.1n {vdd} 200n {vdd} 200.1n 0
+ 210n 0 210.1n {vdd} 220n {vdd} 220.1n 0 230n 0 230.1n {vdd} 240n {vdd} 240.1n 0
+ 250n 0 250.1n {vdd} 260n {vdd} 260.1n 0 270n 0 270.1n {vdd} 280n {vdd} 280.1n 0
+ 290n 0 290.1n {vdd} 300n {vdd} 300.1n 0)
vfbs fbs 0 pwl(0 0 92n 0 92.1n {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0
+ 210n 0 210.1n {vdd} 220n {vdd} 220.1n 0 230n 0 230.1n {vdd} 240n {vdd} 240.1n 0
+ 250n 0 250.1n {vdd} 260n {vdd} 260.1n 0 270n 0 270.1n {vdd} 280n {vdd} 280.1n 0
+ 290n 0 290.1n {vdd} 300n {vdd} 300.1n 0)
vrsts rsts 0 pwl(0 0 4n 0 4.1n {vdd})
vpdns pdns 0 pwl(0 0 80n 0 80.1n {vdd} 88n {vdd} 88.1n 0 180n 0 180.1n {vdd} 188n {vdd} 188.1n 0)
xbref refs 0 0 vddb vddb ref sky130_fd_sc_hd__buf_2
xbfb fbs 0 0 vddb vddb fb sky130_fd_sc_hd__buf_2
xbrst rsts 0 0 vddb vddb rstn sky130_fd_sc_hd__buf_2
xbpdn pdns 0 0 vddb vddb pdn sky130_fd_sc_hd__buf_2

* bias: 10 uA into IBIAS through 1 Mohm || 1 pF; ISTART and IFLOOR unused here
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p
xbias ibias nbcp istart ifloor vdd 0 ibias

* the blocks under test
xpfd ref fb rstn up dn vdd 0 pfd
xcp up dn nbcp pdn out vdd 0 cp

* OUT held at the lock voltage, stepped over 0.45 .. 1.1 V while a switch is held on
vout out 0 dc {vlk} ac 1 pwl(0 {vlk} 30n {vlk} 30.1n 0.45 38n 0.45 38.1n 0.6 46n 0.6 46.1n 0.75 54n 0.75 54.1n 0.9
+ 62n 0.9 62.1n 1.0 70n 1.0 70.1n 1.1 78n 1.1 78.1n {vlk}
+ 130n {vlk} 130.1n 0.45 138n 0.45 138.1n 0.6 146n 0.6 146.1n 0.75 154n 0.75 154.1n 0.9
+ 162n 0.9 162.1n 1.0 170n 1.0 170.1n 1.1 178n 1.1 178.1n {vlk})

* the loop filter alone, for its AC check
xlpf vf 0 lpf
iac 0 vf dc 0 ac 1

.options method=gear
.control
set num_threads=1
* filter: total C at 10 kHz, C2 at 10 GHz, R_P from Re(Z) at 10 kHz
ac lin 1 10k 10k
let zlo = v(vf)
ac lin 1 10g 10g
let zhi = v(vf)
let ctot = 1/(2*pi*10e3*mag(ac1.zlo))
let c2 = 1/(2*pi*10e9*mag(ac2.zhi))
let cpf = ctot - c2
let rp = real(ac1.zlo)*(ctot/cpf)^2
let lpf_rp_kohm = rp/1e3
let lpf_cp_pf = cpf*1e12
let lpf_c2_pf = c2*1e12
print lpf_rp_kohm lpf_cp_pf lpf_c2_pf
* the buffer that holds VD at V(OUT), in the idle state of the operating
* point (RSTN low: UP and DN off, both currents steered into VD): closed-loop
* H = V(VD)/V(OUT); for a unity-gain follower the loop gain is H/(1 - H)
ac dec 40 10k 10g
let hbuf = v(xcp.vd)/v(out)
let tbuf = hbuf/(1 - hbuf)
let tbuf_db = db(tbuf)
let tbuf_ph = cph(tbuf)*180/pi
meas ac buf_ugf_hz when tbuf_db=0 fall=1
meas ac buf_ph_deg find tbuf_ph at=buf_ugf_hz
let buf_pm_deg = 180 + buf_ph_deg
let buf_dc_gain_db = tbuf_db[0]
print buf_pm_deg buf_dc_gain_db
* currents into OUT through the steering gates of UP (MN20, MP20) and DN
* (MN22, MP22), for the charge per pulse
save v(ref) v(fb) v(up) v(dn) v(xcp.vd) v(xcp.pu) v(xcp.nu) i(vout)
+ @m.xcp.xmn20.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcp.xmp20.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcp.xmn22.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcp.xmp22.msky130_fd_pr__pfet_01v8_lvt[id]
* 10 ps step: the reset pulse is about 0.2 ns and its width is a figure
tran 10p 312n
let iun = @m.xcp.xmn20.msky130_fd_pr__nfet_01v8_lvt[id]
let iup = @m.xcp.xmp20.msky130_fd_pr__pfet_01v8_lvt[id]
let idn = @m.xcp.xmn22.msky130_fd_pr__nfet_01v8_lvt[id]
let idp = @m.xcp.xmp22.msky130_fd_pr__pfet_01v8_lvt[id]
let iout = i(vout)
set wr_singlescale
set wr_vecnames
wrdata cp.txt v(ref) v(fb) v(up) v(dn) iout iun iup idn idp v(xcp.vd) v(xcp.pu) v(xcp.nu)
.endc
.end
