citclk model bench, cp deck: pfd and cp, coincident pulses and the settled currents from rail to rail
* The cp bench's circuit and stimuli (benches/cp.sp): REF, FB and RSTN through kit
* buffers, NBCP from the ibias block fed 10 uA through 1 Mohm || 1 pF, OUT held by a
* source (each current into OUT is one switch's settled current, design review DR-4),
* and the loop filter alone for its R_P, C_P and C2. What the model needs beyond the cp
* bench: the settled currents over the whole range that VCTRL can take in a start
* (0.05 V to VDD - 0.05 V, 13 points), each switch held on in turn.
* Sequence (ns):
*     4  RSTN rises
*    10, 20, 30     REF and FB rise together: coincident pulses, OUT = 0.45 V
*    40  OUT 0.80 V; 50, 60, 70 coincident pulses
*    80  OUT 1.05 V; 90, 100, 110 coincident pulses
*        (the last two pulses of each group are measured, as on the cp bench: t_rst,
*        and the charge into OUT over the 9.5 ns after each REF edge)
*   122  REF rises, UP held on; OUT 0.05 V, then 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05,
*        1.2, 1.35, VDD - 0.2, VDD - 0.1, VDD - 0.05 V: steps ending at 142, 148, .. 214
*        (the first 20 ns long; each read from 2.5 to 0.5 ns before its end)
*   220  FB rises: reset
*   230  FB rises, DN held on; the same OUT steps 108 ns later (250 .. 322)
*   330  REF rises: reset
* Writes cp_char.txt (UP, DN, the current into OUT, and the currents through UP's and
* DN's steering switches) and lpf.txt (R_P, C_P, C2 from .ac; model/run.tcl reads both).
* Integration is gear, as on the cp bench.

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

vrefs refs 0 pwl(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0
+ 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0
+ 60n 0 60.1n {vdd} 65n {vdd} 65.1n 0 70n 0 70.1n {vdd} 75n {vdd} 75.1n 0
+ 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0 100n 0 100.1n {vdd} 105n {vdd} 105.1n 0
+ 110n 0 110.1n {vdd} 115n {vdd} 115.1n 0 122n 0 122.1n {vdd} 127n {vdd} 127.1n 0
+ 330n 0 330.1n {vdd} 335n {vdd} 335.1n 0)
vfbs fbs 0 pwl(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0
+ 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0
+ 60n 0 60.1n {vdd} 65n {vdd} 65.1n 0 70n 0 70.1n {vdd} 75n {vdd} 75.1n 0
+ 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0 100n 0 100.1n {vdd} 105n {vdd} 105.1n 0
+ 110n 0 110.1n {vdd} 115n {vdd} 115.1n 0 220n 0 220.1n {vdd} 225n {vdd} 225.1n 0
+ 230n 0 230.1n {vdd} 235n {vdd} 235.1n 0)
vrsts rsts 0 pwl(0 0 4n 0 4.1n {vdd})
xbref refs 0 0 vddb vddb ref sky130_fd_sc_hd__buf_2
xbfb fbs 0 0 vddb vddb fb sky130_fd_sc_hd__buf_2
xbrst rsts 0 0 vddb vddb rstn sky130_fd_sc_hd__buf_2

iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p
xbias ibias nbcp istart ifloor vdd 0 ibias

xpfd ref fb rstn up dn vdd 0 pfd
xcp up dn nbcp 0 out vdd 0 cp

vout out 0 dc 0.8 pwl(0 0.45 40n 0.45 40.1n 0.8 80n 0.8 80.1n 1.05 120n 1.05
+ 120.1n 0.05 142n 0.05 142.1n 0.15 148n 0.15 148.1n 0.3 154n 0.3 154.1n 0.45 160n 0.45
+ 160.1n 0.6 166n 0.6 166.1n 0.75 172n 0.75 172.1n 0.9 178n 0.9 178.1n 1.05 184n 1.05
+ 184.1n 1.2 190n 1.2 190.1n 1.35 196n 1.35 196.1n {vdd-0.2} 202n {vdd-0.2}
+ 202.1n {vdd-0.1} 208n {vdd-0.1} 208.1n {vdd-0.05} 228n {vdd-0.05}
+ 228.1n 0.05 250n 0.05 250.1n 0.15 256n 0.15 256.1n 0.3 262n 0.3 262.1n 0.45 268n 0.45
+ 268.1n 0.6 274n 0.6 274.1n 0.75 280n 0.75 280.1n 0.9 286n 0.9 286.1n 1.05 292n 1.05
+ 292.1n 1.2 298n 1.2 298.1n 1.35 304n 1.35 304.1n {vdd-0.2} 310n {vdd-0.2}
+ 310.1n {vdd-0.1} 316n {vdd-0.1} 316.1n {vdd-0.05} 336n {vdd-0.05})

* the loop filter alone, for its AC check; 100 Gohm to ground for its operating point
xlpf vf 0 lpf
iac 0 vf dc 0 ac 1
rdcf vf 0 100g

.options method=gear
.control
set num_threads=1
* filter: total C at 10 kHz, C2 at 10 GHz, R_P from Re(Z) at 10 kHz (as on the cp bench)
ac lin 1 10k 10k
let zlo = v(vf)
ac lin 1 10g 10g
let zhi = v(vf)
let ctot = 1/(2*pi*10e3*mag(ac1.zlo))
let c2 = 1/(2*pi*10e9*mag(ac2.zhi))
let cpf = ctot - c2
let rp = real(ac1.zlo)*(ctot/cpf)^2
echo "r_p $&rp" > lpf.txt
echo "c_p $&cpf" >> lpf.txt
echo "c2 $&c2" >> lpf.txt
save v(up) v(dn) i(vout) @m.xcp.xmp20.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcp.xmn22.msky130_fd_pr__nfet_01v8_lvt[id]
* 10 ps step: the reset pulse is about 0.2 ns and its width is a figure
tran 10p 336n
let iup = @m.xcp.xmp20.msky130_fd_pr__pfet_01v8_lvt[id]
let idn = @m.xcp.xmn22.msky130_fd_pr__nfet_01v8_lvt[id]
let iout = i(vout)
set wr_singlescale
set wr_vecnames
wrdata cp_char.txt v(up) v(dn) iout iup idn
.endc
.end
