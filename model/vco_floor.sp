citclk model bench, VCO floor deck: the VCO core's frequency below VCTRL = 0.4 V
* The vco bench (benches/vco.sp) measures from 0.4 V up; a start from VCTRL = 0, or REF
* lost (DN then pulls VCTRL to 0), runs the ring on its floor current below that. The same
* circuit as the vco bench (the VCO core loaded by div8, one kit inverter on FB, one
* clkbuf_4 input plus 50 fF on CLK; IFLOOR from the ibias block fed 10 uA through
* 1 Mohm || 1 pF; VCTRL from a source through 1 kohm; PDN and RSTN released at 2 ns
* through kit buffers), with VCTRL at 0 and 0.15 V for 500 ns each and 0.3 V for 400 ns,
* each read from 200 ns after its start (the floor's PB settles slowly) to its end; then
* 0.45 and 0.5 V for 150 ns each, read from 50 ns on (the vco bench's coarse steps there
* are too short for five periods, so its curve has no point between 0.4 V and its fine
* window).
* Writes vco_floor.txt (CLK, VCTRL) for model/run.tcl. 100 ps step, as the vco bench's
* coarse pass.
.include spice/div8.spice

vcore vcore 0 {vdd}
vddb vddb 0 {vdd}
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p
xib ibias nbcp istart ifloor vddb 0 ibias
rnbcp vddb nbcp 20k
ristart istart 0 10k
vpdns pdns 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
xbpdn pdns 0 0 vddb vddb pdn sky130_fd_sc_hd__buf_2
vrsts rsts 0 pwl(0 0 2n 0 2.05n {vdd})
xbrst rsts 0 0 vddb vddb rstn sky130_fd_sc_hd__buf_2
vcs vcs 0 pwl(0 0 500n 0 500.05n 0.15 1000n 0.15 1000.05n 0.3 1400n 0.3 1400.05n 0.45 1550n 0.45
+ 1550.05n 0.5 1700n 0.5)
rcs vcs vctrl 1k
xdut vctrl pdn ifloor clk ckdiv vcore 0 vco_core
xdiv ckdiv rstn fb vddb 0 div8
xfbl fb 0 0 vddb vddb fbl sky130_fd_sc_hd__inv_2
xclkl clk 0 0 vddb vddb clkl sky130_fd_sc_hd__clkbuf_4
cclk clk 0 50f

.control
set num_threads=1
save v(clk) v(vctrl)
tran 100p 1700n
set wr_singlescale
set wr_vecnames
wrdata vco_floor.txt v(clk) v(vctrl)
.endc
.end
