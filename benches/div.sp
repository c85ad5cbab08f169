citclk div bench: div8 alone, clocked at the ring's unstarved speed plus 10%
* Figures (from measure/div_post.tcl): fmax_ok (1 when FB is exactly CK/8 over the
* whole run and FB's first rise comes from the 8th CK rise after RSTN's release),
* div_first_fb_periods (CK rises from the release to the one that launches FB's first
* rise), f_test_mhz (CK frequency measured at the divider's input), div_latency_ps
* (from the launching CK rise to FB's rise).
*
* Clock per corner, chosen from {vdd}: 1.62 V -> ss_cold, 1.8 V -> tt, 1.98 V -> ff_hot.
* These are the ring's unstarved speed plus 10% or more: the vco bench's f_unstarved_mhz
* reads 1.80 GHz at ss_cold, 2.56 GHz at tt and 3.12 GHz at ff_hot (schematic), so
* 1.98, 2.81 and 3.44 GHz at least; at 1.98 V the clock also covers fast silicon cold
* (3.45 GHz unstarved, the crossings run): 3.8 GHz.
.param f_ss_cold = 2.0e9
.param f_tt      = 2.85e9
.param f_ff_hot  = 3.8e9
.param fck  = {vdd < 1.71 ? f_ss_cold : (vdd < 1.89 ? f_tt : f_ff_hot)}
.param tck  = {1/fck}
.param tr_src = 30p
* RSTN's source rises with a falling CK source edge near 3 ns, so the release reaches
* the divider about half a CK period away from any CK rise at every corner.
.param ncyc_rel = {floor(3n*fck)}
.param t_rel = {0.2n + ncyc_rel*tck + tck/2}
* 8 FB periods after the release and a few CK periods of tail; 5 ps step: the crossings
* of a 300 ps clock are interpolated from points at most 5 ps apart.
.param t_stop = {t_rel + 70*tck}
.tran 5p {t_stop}

.include spice/div8.spice

Vdd vdd 0 {vdd}
Vdiv vdd_div 0 {vdd}

* CK: pulse -> clkbuf_4; the kit cell gives the edges and the source impedance.
Vck ck_src 0 pulse(0 {vdd} 0.2n {tr_src} {tr_src} {tck/2-tr_src} {tck})
Xck ck_src 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_4

* RSTN: low from the start, released once through a kit buffer.
Vrst rstn_src 0 pwl(0 0 {t_rel} 0 {t_rel+tr_src} {vdd})
Xrst rstn_src 0 0 vdd vdd rstn sky130_fd_sc_hd__buf_2

Xdut ck rstn fb vdd_div 0 div8

* FB's load: the PFD's FB input, modelled as one kit inverter (about 4.5 fF of gates).
Xld fb 0 0 vdd vdd fb_ld sky130_fd_sc_hd__inv_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ck) v(rstn) v(fb) v(xdut.x1.s) v(xdut.q1) v(xdut.q2)
run
wrdata div.txt v(ck) v(rstn) v(xdut.x1.s) v(xdut.q1) v(xdut.q2) v(fb)
.endc
.end
