citclk ctl_idd: the control logic's own supply current in the locked state, as routed
* Started by the pll deck beside itself (measure/pll_post.tcl -ctl-start) in the pll run's folder
* at the same corner; the pll bench's post (-ctl) adds the mean current to pll.idd_ua. The
* whole-PLL deck carries citclk_seq as its synthesised kit cells with estimated wire loads and
* citclk_ssc as input loads alone (spice/citclk_ssc_load.spice), yet the routed block (make
* logic_ext: the kit's stock OpenROAD flow) adds the gated clocks' trees, hold and placement
* buffers and its routed wiring, all on citclk's one VDD.
* VDD feeds the routed block (citclk_ctl_routed: its kit cells as Magic extracts them, each net's
* SPEF capacitance) and the two buffers that stand for div8's FB and WIN outputs; VDDS feeds what
* the pll deck counts of the control logic, citclk_seq (extracted cells, estimated wire loads) and
* the stand-in for citclk_ssc (renamed citclk_ssc_standin), with its own two such buffers on the
* same edges. ctl_idd_ua is VDD's mean current less VDDS's: the routed logic's current and the
* charge of its FB and WIN inputs, less what the pll deck already counts of them; the buffers' own
* currents cancel. 3487 MOSFETs on VDD (the routed block 3475 at 3cba61e, the two buffers 12);
* about 15 minutes on one thread at tt, with two other runs on the machine.
* ctl_idd_header.spice is written by -ctl-start from the pll deck's own header (run.sp): the kit's
* models at the corner, the seed, .temp and vdd, then the kit's cell netlists.
.include ctl_idd_header.spice
.include build/logic/ext/cells.spice
.include build/logic/ext/citclk_ctl_routed.spice
.include build/logic/ext/citclk_seq.spice
.include build/logic/ext/citclk_ssc_standin.spice

vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vddb vddb 0 {vdd}
* The locked state with SSC_EN low: REF and FB in phase at 50 MHz (the pll bench's phase offset
* is a few ps), WIN from one CK period (2.5 ns) before FB's rise to one after, as div8 gives it.
* REF and EN come from outside citclk, here as in the pll deck from kit buffers on VDDB, one
* buffer a copy from the same source. EN rises at 5 ns; the sequencer releases at the second REF
* rise after it, and LOCK rises at the 32nd hit, about 0.7 us later.
vrefsrc refsrc 0 pulse(0 {vdd} 20n 100p 100p 9.9n 20n)
xbref refsrc 0 0 vddb vddb ref sky130_fd_sc_hd__buf_2
xbrefs refsrc 0 0 vddb vddb refs sky130_fd_sc_hd__buf_2
vfbsrc fbsrc 0 pulse(0 {vdd} 20n 100p 100p 9.9n 20n)
xbfb fbsrc 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
xbfbs fbsrc 0 0 vdds vdds fbs sky130_fd_sc_hd__buf_2
vwinsrc winsrc 0 pulse(0 {vdd} 17.5n 100p 100p 4.9n 20n)
xbwin winsrc 0 0 vdd vdd win sky130_fd_sc_hd__buf_2
xbwins winsrc 0 0 vdds vdds wins sky130_fd_sc_hd__buf_2
vensrc ensrc 0 pwl(0 0 5n 0 5.1n {vdd})
xben ensrc 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
xbens ensrc 0 0 vddb vddb ens sky130_fd_sc_hd__buf_2
vssc sscen 0 0

xdut ref fb en sscen win lock adv pdn pre rstn vdd 0 citclk_ctl_routed
xseqs refs ens pdns pres rstns vdds 0 citclk_seq
xstd refs fbs ens sscen wins locks advs vdds 0 citclk_ssc_standin
* Loads, equal on both sides. LOCK's as in the pll bench (a kit flop's D input plus 20 fF); ADV's
* is psel's input and its wire, about 15 fF (the stand-in's tied outputs the same). PDN, PRE and
* RSTN drive the analog blocks in the pll deck (spice/citclk.spice), static once released, so
* one capacitance each stands for them: PDN the cp's, v2i's and ring's gates (about 9 um of
* width) and 15 fF of wire, 30 fF; PRE vstart's (about 3.5 um) and 8 fF of wire, 15 fF; RSTN
* div8's (about 30 fF), pfd's and psel's gates and 12 fF of wire, 55 fF
xlockld 0 lock 0 0 vddb vddb lockq sky130_fd_sc_hd__dfxtp_1
clock lock 0 20f
cadv adv 0 15f
cpdn pdn 0 30f
cpre pre 0 15f
crstn rstn 0 55f
xlocklds 0 locks 0 0 vddb vddb lockqs sky130_fd_sc_hd__dfxtp_1
clocks locks 0 20f
cadvs advs 0 15f
cpdns pdns 0 30f
cpres pres 0 15f
crstns rstns 0 55f

.options klu
.control
set num_threads=1
save v(lock) v(adv) v(pdn) v(pre) v(rstn) v(pdns) v(pres) v(rstns) i(vdd) i(vdds)
* 500 ps step: the record is logic alone; a 50 ps step gave a mean current 0.5% higher (26.54
* against 26.42 uA at tt on citclk_ssc alone, the kit's cell netlists) in 3.6 times the time
tran 500p 1.12u
* ten whole REF periods, from the rise at 0.92 us, after LOCK's rise and the detector's count
* has reached its top; the sequencer released on both sides (PDN, PRE low, RSTN high): each
* figure is the worse of the two copies, max(a, b) = (a + b + |a - b|) / 2
meas tran lock_min min v(lock) from=0.9u to=1.12u
meas tran adv_max max v(adv) from=0.9u to=1.12u
meas tran pdn_dut max v(pdn) from=0.9u to=1.12u
meas tran pdn_std max v(pdns) from=0.9u to=1.12u
meas tran pre_dut max v(pre) from=0.9u to=1.12u
meas tran pre_std max v(pres) from=0.9u to=1.12u
meas tran rstn_dut min v(rstn) from=0.9u to=1.12u
meas tran rstn_std min v(rstns) from=0.9u to=1.12u
meas tran ctl_i avg i(vdd) from=0.92u to=1.12u
meas tran std_i avg i(vdds) from=0.92u to=1.12u
let pdn_max = (pdn_dut + pdn_std + abs(pdn_dut - pdn_std)) / 2
let pre_max = (pre_dut + pre_std + abs(pre_dut - pre_std)) / 2
let rstn_min = (rstn_dut + rstn_std - abs(rstn_dut - rstn_std)) / 2
let ctl_idd_ua = (std_i - ctl_i) * 1e6
print pdn_max pre_max rstn_min
print ctl_idd_ua
.endc
.end
