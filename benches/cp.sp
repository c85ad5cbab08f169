citclk cp bench: pfd and cp, coincident pulses and DC currents over the lock voltages
* REF, FB, RSTN and PDN come from ideal sources through kit buffers (real
* edges, real source impedance). NBCP comes from the ibias block, fed 10 uA
* through 1 Mohm || 1 pF. OUT is held by a source, so that each current into
* OUT is the settled current of one switch (design review DR-4). The corner is
* never inferred from {vdd}: every figure is judged at a fixed list of OUT
* voltages that covers every lock voltage the VCO core can show at any corner
* (0.45 to 1.05 V: the drawn core locks at 0.49 V with fast silicon hot at
* 1.62 V and at 0.84 V at ss_cold), and the current match over 0.45 to 1.1 V.
* The lpf is not the cp's load here (OUT is held); it gets an AC check of its
* own, the filter values that the model needs.
* Sequence (ns):
*     4  RSTN rises (the operating point has both switches steered into VD)
*    10, 20, 30     REF and FB rise together: coincident pulses, OUT = 0.45 V
*    40  OUT 0.80 V; 50, 60, 70 coincident pulses
*    80  OUT 1.05 V; 90, 100, 110 coincident pulses
*        (the last two pulses of each group are measured: t_rst, and the
*        charge over the 9.5 ns after each REF edge; a pulse's charge is
*        complete within 3 ns and the second and third pulses agree to 0.1%)
*   122  REF rises, UP held on; OUT 0.45 V, then 0.55, 0.675, 0.80, 0.925, 1.05,
*        1.10 V, steps ending at 142, 148, .. 178 (the first 20 ns long; a held
*        current settles to 0.05% within 5 ns of a step); PDN high 180-188
*   192  FB rises: reset
*   210  FB rises, DN held on; the same OUT steps 88 ns later (230 .. 266),
*        PDN high 268-276
*   280  REF rises: reset
* The coincident pulses come first, from the operating point: in a held state
* the cp's buffer cannot carry the whole 10 uA and VD runs to a rail, from
* which it takes some 40 ns to return.
* Figures (measure/cp_post.tcl): i_up_ua, i_dn_ua, spo_out_v, t_rst_ps, spo_ps,
* spo_abs_ps, q_up_fc, q_dn_fc, q_net_fc, q_net_out_v, spo_net_ps,
* spo_net_abs_ps, q_up_rel_pct, q_dn_rel_pct, i_mismatch_max_pct,
* i_tail_pdn_na; from ngspice: lpf_rp_kohm, lpf_cp_pf, lpf_c2_pf, and the
* stability of the cp's unity-gain buffer (a feedback amplifier), worst of
* .ac runs at OUT = 0.55, 0.675, 0.80, 0.925 and 1.05 V in the idle state (not at
* 0.45 V: there the buffer's loop gain falls under 0 dB in some mismatch samples at tt,
* so it has no crossover to judge; signoff/pending cp_buffer_low_out):
* buf_pm_deg (least), buf_dc_gain_db (least), buf_ugf_hz (highest).
* Integration is gear: with the trapezoidal rule the current of the source
* that holds OUT rings from step to step.

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* stimuli through kit buffers (bench supply VDDB)
vrefs refs 0 pwl(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0
+ 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0
+ 60n 0 60.1n {vdd} 65n {vdd} 65.1n 0 70n 0 70.1n {vdd} 75n {vdd} 75.1n 0
+ 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0 100n 0 100.1n {vdd} 105n {vdd} 105.1n 0
+ 110n 0 110.1n {vdd} 115n {vdd} 115.1n 0 122n 0 122.1n {vdd} 127n {vdd} 127.1n 0
+ 280n 0 280.1n {vdd} 285n {vdd} 285.1n 0)
vfbs fbs 0 pwl(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0
+ 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0
+ 60n 0 60.1n {vdd} 65n {vdd} 65.1n 0 70n 0 70.1n {vdd} 75n {vdd} 75.1n 0
+ 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0 100n 0 100.1n {vdd} 105n {vdd} 105.1n 0
+ 110n 0 110.1n {vdd} 115n {vdd} 115.1n 0 192n 0 192.1n {vdd} 197n {vdd} 197.1n 0
+ 210n 0 210.1n {vdd} 215n {vdd} 215.1n 0)
vrsts rsts 0 pwl(0 0 4n 0 4.1n {vdd})
vpdns pdns 0 pwl(0 0 180n 0 180.1n {vdd} 188n {vdd} 188.1n 0 268n 0 268.1n {vdd} 276n {vdd} 276.1n 0)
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

* OUT held: 0.45 / 0.80 / 1.05 V for the coincident pulses, then stepped over
* 0.45 .. 1.1 V while a switch is held on (the .ac runs alter its dc value)
vout out 0 dc 0.8 ac 1 pwl(0 0.45 40n 0.45 40.1n 0.8 80n 0.8 80.1n 1.05 120n 1.05 120.1n 0.45
+ 142n 0.45 142.1n 0.55 148n 0.55 148.1n 0.675 154n 0.675 154.1n 0.8 160n 0.8 160.1n 0.925 166n 0.925 166.1n 1.05 172n 1.05 172.1n 1.1
+ 208n 1.1 208.1n 0.45 230n 0.45 230.1n 0.55 236n 0.55 236.1n 0.675 242n 0.675 242.1n 0.8 248n 0.8 248.1n 0.925 254n 0.925 254.1n 1.05 260n 1.05 260.1n 1.1)

* the loop filter alone, for its AC check
xlpf vf 0 lpf
iac 0 vf dc 0 ac 1
* a DC path for the filter's nodes (100 Gohm, 0.0004% of Z at 10 kHz): without it the
* operating point is singular, falls back to gmin stepping, and in some mismatch samples
* lands the cp's latches in a state whose .ac has no buffer crossover
rdcf vf 0 100g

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
* point (RSTN low: UP and DN off, both currents steered into VD), at five OUT
* voltages over the lock range: closed-loop H = V(VD)/V(OUT); for a
* unity-gain follower the loop gain is H/(1 - H). Each point's results have
* their own names (kept in shell variables across the plots), so a failed meas
* leaves a name undefined and voids the run.
alter vout dc = 0.55
ac dec 40 10k 10g
let t1 = v(xcp.vd)/v(out)/(1 - v(xcp.vd)/v(out))
let t1db = db(t1)
let t1ph = cph(t1)*180/pi
meas ac ugf1 when t1db=0 fall=1
meas ac ph1 find t1ph at=ugf1
let g1 = t1db[0]
set ugf1v = $&ugf1
set ph1v = $&ph1
set g1v = $&g1
alter vout dc = 0.675
ac dec 40 10k 10g
let t2 = v(xcp.vd)/v(out)/(1 - v(xcp.vd)/v(out))
let t2db = db(t2)
let t2ph = cph(t2)*180/pi
meas ac ugf2 when t2db=0 fall=1
meas ac ph2 find t2ph at=ugf2
let g2 = t2db[0]
set ugf2v = $&ugf2
set ph2v = $&ph2
set g2v = $&g2
alter vout dc = 0.8
ac dec 40 10k 10g
let t3 = v(xcp.vd)/v(out)/(1 - v(xcp.vd)/v(out))
let t3db = db(t3)
let t3ph = cph(t3)*180/pi
meas ac ugf3 when t3db=0 fall=1
meas ac ph3 find t3ph at=ugf3
let g3 = t3db[0]
set ugf3v = $&ugf3
set ph3v = $&ph3
set g3v = $&g3
alter vout dc = 0.925
ac dec 40 10k 10g
let t4 = v(xcp.vd)/v(out)/(1 - v(xcp.vd)/v(out))
let t4db = db(t4)
let t4ph = cph(t4)*180/pi
meas ac ugf4 when t4db=0 fall=1
meas ac ph4 find t4ph at=ugf4
let g4 = t4db[0]
set ugf4v = $&ugf4
set ph4v = $&ph4
set g4v = $&g4
alter vout dc = 1.05
ac dec 40 10k 10g
let t5 = v(xcp.vd)/v(out)/(1 - v(xcp.vd)/v(out))
let t5db = db(t5)
let t5ph = cph(t5)*180/pi
meas ac ugf5 when t5db=0 fall=1
meas ac ph5 find t5ph at=ugf5
let g5 = t5db[0]
set ugf5v = $&ugf5
set ph5v = $&ph5
set g5v = $&g5
let pms = vector(5)
let ugfs = vector(5)
let gains = vector(5)
let pms[0] = $ph1v
let ugfs[0] = $ugf1v
let gains[0] = $g1v
let pms[1] = $ph2v
let ugfs[1] = $ugf2v
let gains[1] = $g2v
let pms[2] = $ph3v
let ugfs[2] = $ugf3v
let gains[2] = $g3v
let pms[3] = $ph4v
let ugfs[3] = $ugf4v
let gains[3] = $g4v
let pms[4] = $ph5v
let ugfs[4] = $ugf5v
let gains[4] = $g5v
let buf_pm_deg = 180 + vecmin(pms)
let buf_ugf_hz = vecmax(ugfs)
let buf_dc_gain_db = vecmin(gains)
print buf_pm_deg buf_ugf_hz buf_dc_gain_db
alter vout dc = 0.8
* current into OUT through the steering switch of UP (MP20) and of DN (MN22),
* for the charge per pulse
save v(up) v(dn) i(vout) @m.xcp.xmp20.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcp.xmn22.msky130_fd_pr__nfet_01v8_lvt[id]
* 10 ps step: the reset pulse is about 0.2 ns and its width is a figure
tran 10p 286n
let iup = @m.xcp.xmp20.msky130_fd_pr__pfet_01v8_lvt[id]
let idn = @m.xcp.xmn22.msky130_fd_pr__nfet_01v8_lvt[id]
let iout = i(vout)
set wr_singlescale
set wr_vecnames
wrdata cp.txt v(up) v(dn) iout iup idn
.endc
.end
