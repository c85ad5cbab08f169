citclk ssc_idd: citclk_ssc's own supply current in the locked state, its kit cells
* Run by the pll bench's post (measure/pll_post.tcl) in the pll run's folder at the same corner,
* which adds the mean current to pll.idd_ua: the whole-PLL deck carries citclk_ssc as input loads
* alone (spice/citclk_ssc_load.spice), yet its kit cells draw from citclk's one VDD. About 5
* minutes on one thread. The sum is within about 1 uA of the whole: the deck's stand-in gates
* draw 0.75 uA of their own (this deck with spice/citclk_ssc_load.spice, tt), counted twice,
* while these cells load FB with about 14 fF more than the stand-in, about 1.3 uA that div8
* would draw and neither deck counts.
* ssc_idd_header.spice is written by the post: the kit's models at the corner, .temp, vdd.
.include ssc_idd_header.spice
.include spice/citclk_ssc.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
* The locked state with SSC_EN low: REF and FB in phase at 50 MHz (the pll bench's phase offset
* is a few ps), WIN from one CK period (2.5 ns) before FB's rise to one after, as div8 gives it;
* each from its own kit buffer on VDDB, so that VDD's current is citclk_ssc's alone. EN rises
* at 5 ns; LOCK rises at the 32nd hit, about 0.7 us later.
vrefsrc refsrc 0 pulse(0 {vdd} 20n 100p 100p 9.9n 20n)
xbref refsrc 0 0 vddb vddb ref sky130_fd_sc_hd__buf_2
vfbsrc fbsrc 0 pulse(0 {vdd} 20n 100p 100p 9.9n 20n)
xbfb fbsrc 0 0 vddb vddb fb sky130_fd_sc_hd__buf_2
vwinsrc winsrc 0 pulse(0 {vdd} 17.5n 100p 100p 4.9n 20n)
xbwin winsrc 0 0 vddb vddb win sky130_fd_sc_hd__buf_2
vensrc ensrc 0 pwl(0 0 5n 0 5.1n {vdd})
xben ensrc 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
vssc sscen 0 0

xdut ref fb en sscen win lock adv vdd 0 citclk_ssc
* LOCK's load as in the pll bench (a kit flop's D input plus 20 fF); ADV's is psel's input and
* its wire, about 15 fF
xlockld 0 lock 0 0 vddb vddb lockq sky130_fd_sc_hd__dfxtp_1
clock lock 0 20f
cadv adv 0 15f

.options klu
.control
set num_threads=1
save v(lock) v(adv) i(vdd)
* 500 ps step: the record is logic alone; a 50 ps step gave a mean current 0.5% higher (26.54
* against 26.42 uA at tt) in 3.6 times the time
tran 500p 1.12u
* ten whole REF periods, from the rise at 0.92 us, after LOCK's rise and the detector's count
* has reached its top
meas tran lock_min min v(lock) from=0.9u to=1.12u
meas tran adv_max max v(adv) from=0.9u to=1.12u
meas tran ssc_i avg i(vdd) from=0.92u to=1.12u
let ssc_idd_ua = -ssc_i * 1e6
print ssc_idd_ua
.endc
.end
