citclk ibias bench: each leg's current against the diode's, its output held where its load holds it
* The ibias block alone; prints each leg's current and ratio_err_max_pct.
* run lo (hr = 0) holds every leg at the low-headroom end of its span, run hi (hr = 1) at the other
.param hr=0

vdd vdd 0 {vdd}
* IBIAS: 10 uA from a source with 1 Mohm || 1 pF, as at the IP's pin
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p
xdut ibias nbcp istart ifloor vdd 0 ibias
* Each leg ends in a source at the voltage that its load presents, at the two ends of the span
* that the load shows over the corners (nothing is inferred from the corner: the spans cover
* them all).
* NBCP, into the cp's PMOS diode and its degeneration: VDD - 1.35 to VDD - 1.10 V (the cp idle
* holds NBCP at 0.29 / 0.54 / 0.84 V at ss_cold / tt / ff_hot, schematic: the leg's least V_DS)
vnb nbcp 0 {vdd - 1.35 + 0.25*hr}
* IFLOOR, into the v2i's floor resistor from PB, a PMOS diode: VDD - 0.80 to VDD - 0.30 V
* (VDD - 0.61 to 0.77 / 0.48 to 0.64 / 0.31 to 0.49 V over VCTRL 0.5 to 1.0 V)
vfl ifloor 0 {vdd - 0.80 + 0.50*hr}
* ISTART, out into vstart's input (its switch and replica, about 0.45 V above the VSTART that it
* settles to): VDD - 0.38 to VDD - 1.05 V (the vstart bench holds it at VDD - 0.40 / 0.68 / 1.02 V
* at ss_cold / tt / ff_hot once settled: the PMOS leg's least V_SD at ss_cold)
vst istart 0 {vdd - 0.38 - 0.67*hr}

* the KLU solver: this ngspice's default here is Sparse 1.3; KLU solves the same matrices in about
* 13% less time on the extracted netlists (vco bench at tt 102 s against 119 s, the pll bench's
* first 0.6 us 107 s against 122 s, one thread each)
.options klu
.control
set num_threads=1
* each run's results kept in shell variables across the plots
op
* the diode's current: what reaches it, 10 uA less V(IBIAS) / 1 Mohm
let id = 10e-6 - v(ibias)/1e6
let inb = -i(vnb)
let ifl = -i(vfl)
let ist = i(vst)
set id_lo = $&id
set inb_lo = $&inb
set ifl_lo = $&ifl
set ist_lo = $&ist
alterparam hr=1
reset
op
let id = 10e-6 - v(ibias)/1e6
* |I_leg / (ratio x I_diode) - 1| for each leg in both runs, ratios NBCP 1, IFLOOR 0.3,
* ISTART 3.25 (ten, three, and five units on the diode's ten; 13 PMOS units on the PMOS diode's 2)
let e = vector(6)
let e[0] = abs($inb_lo/$id_lo - 1)
let e[1] = abs($ifl_lo/(0.3*$id_lo) - 1)
let e[2] = abs($ist_lo/(3.25*$id_lo) - 1)
let e[3] = abs(-i(vnb)/id - 1)
let e[4] = abs(-i(vfl)/(0.3*id) - 1)
let e[5] = abs(i(vst)/(3.25*id) - 1)
* the largest over the three legs and both runs
let ratio_err_max_pct = 100*vecmax(e)
* each current from run lo, the worse for each leg's V_DS
let i_diode_ua = 1e6*$id_lo
let i_nbcp_ua = 1e6*$inb_lo
let i_ifloor_ua = 1e6*$ifl_lo
let i_istart_ua = 1e6*$ist_lo
let err_pct = 100*e
print err_pct
print i_diode_ua i_nbcp_ua i_ifloor_ua i_istart_ua ratio_err_max_pct
.endc
.end
