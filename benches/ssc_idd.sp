citclk ssc_idd: citclk_ssc's own supply current in the locked state, its kit cells extracted
* Run by the pll bench's post (measure/pll_post.tcl) in the pll run's folder at the same corner,
* which adds the mean current to pll.idd_ua: the whole-PLL deck carries citclk_ssc as input loads
* alone (spice/citclk_ssc_load.spice), yet its kit cells draw from citclk's one VDD. citclk_ssc's
* kit cells are those that Magic extracts from the kit's layouts, with an estimated wire load on
* each net (build/logic/ext, make logic_ext). VDD feeds citclk_ssc and the two buffers that stand
* for div8's FB and WIN outputs; VDDS feeds the pll deck's stand-in (renamed
* citclk_ssc_standin) and its own two such buffers, on the same edges. ssc_idd_ua is VDD's mean
* current less VDDS's: citclk_ssc's own current and the charge of its FB and WIN inputs, less
* what the pll deck already counts of the stand-in and its inputs; the buffers' own currents
* cancel. About 7 minutes on one thread.
* ssc_idd_header.spice is written by the post: the kit's models at the corner, .temp, vdd.
.include ssc_idd_header.spice
.include build/logic/ext/cells.spice
.include build/logic/ext/citclk_ssc.spice
.include build/logic/ext/citclk_ssc_standin.spice

vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vddb vddb 0 {vdd}
* The locked state with SSC_EN low: REF and FB in phase at 50 MHz (the pll bench's phase offset
* is a few ps), WIN from one CK period (2.5 ns) before FB's rise to one after, as div8 gives it.
* REF and EN come from outside citclk, here as in the pll deck from kit buffers on VDDB. EN rises
* at 5 ns; LOCK rises at the 32nd hit, about 0.7 us later.
vrefsrc refsrc 0 pulse(0 {vdd} 20n 100p 100p 9.9n 20n)
xbref refsrc 0 0 vddb vddb ref sky130_fd_sc_hd__buf_2
vfbsrc fbsrc 0 pulse(0 {vdd} 20n 100p 100p 9.9n 20n)
xbfb fbsrc 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
xbfbs fbsrc 0 0 vdds vdds fbs sky130_fd_sc_hd__buf_2
vwinsrc winsrc 0 pulse(0 {vdd} 17.5n 100p 100p 4.9n 20n)
xbwin winsrc 0 0 vdd vdd win sky130_fd_sc_hd__buf_2
xbwins winsrc 0 0 vdds vdds wins sky130_fd_sc_hd__buf_2
vensrc ensrc 0 pwl(0 0 5n 0 5.1n {vdd})
xben ensrc 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
vssc sscen 0 0

xdut ref fb en sscen win lock adv vdd 0 citclk_ssc
xstd ref fbs en sscen wins locks advs vdds 0 citclk_ssc_standin
* LOCK's load as in the pll bench (a kit flop's D input plus 20 fF); ADV's is psel's input and
* its wire, about 15 fF; the stand-in's tied outputs the same
xlockld 0 lock 0 0 vddb vddb lockq sky130_fd_sc_hd__dfxtp_1
clock lock 0 20f
cadv adv 0 15f
xlocklds 0 locks 0 0 vddb vddb lockqs sky130_fd_sc_hd__dfxtp_1
clocks locks 0 20f
cadvs advs 0 15f

.options klu
.control
set num_threads=1
save v(lock) v(adv) i(vdd) i(vdds)
* 500 ps step: the record is logic alone; a 50 ps step gave a mean current 0.5% higher (26.54
* against 26.42 uA at tt, the kit's cell netlists) in 3.6 times the time
tran 500p 1.12u
* ten whole REF periods, from the rise at 0.92 us, after LOCK's rise and the detector's count
* has reached its top
meas tran lock_min min v(lock) from=0.9u to=1.12u
meas tran adv_max max v(adv) from=0.9u to=1.12u
meas tran ssc_i avg i(vdd) from=0.92u to=1.12u
meas tran std_i avg i(vdds) from=0.92u to=1.12u
let ssc_idd_ua = (std_i - ssc_i) * 1e6
print ssc_idd_ua
.endc
.end
