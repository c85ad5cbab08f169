* ring: five-stage current-starved ring of citclk's VCO, with its five phase taps (hand-written).
* PB and NB (from v2i) set every stage's starving current. Five identical ring_stage tiles,
* repeated (no m=), and on every stage's output node n1..n5 the same vcobuf tap (restorer and
* phase driver), so the five nodes carry equal loads. A stage's node lags the one before by
* 180 deg plus one stage delay (a tenth of the period), so the rising edges come in the order
* n1, n3, n5, n2, n4, each 72 deg after the one before: P0..P4. CT5, stage 5's taper, feeds the
* CLK driver; the other four taps' tapers (ct1..ct4) are open, the equal dummy loads on their B.
* PDN high presets the stage outputs to 0 1 0 1 0 (stages 1 to 5): every stage but the first
* agrees with its input, so when PDN falls a single edge starts from stage 1 and the ring comes
* up in its fundamental mode at once.
* mpi/mni, a minimum static inverter drawn with the ring, make the active-low preset for
* stages 2 and 4 (it drives two 0.42 um gates; speed does not matter in power-down).
.subckt ring PB NB PDN P0 P1 P2 P3 P4 CT5 VDD VSS
xmpi pdnb PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmni pdnb PDN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*          IN  OUT PB NB SETLO SETHIB VDD VSS
x1 n5  n1  PB NB PDN   VDD    VDD VSS ring_stage
x2 n1  n2  PB NB VSS   pdnb   VDD VSS ring_stage
x3 n2  n3  PB NB PDN   VDD    VDD VSS ring_stage
x4 n3  n4  PB NB VSS   pdnb   VDD VSS ring_stage
x5 n4  n5  PB NB PDN   VDD    VDD VSS ring_stage
*          IN  PH  CT   VDD VSS
xt1 n1  P0  ct1  VDD VSS vcobuf
xt2 n2  P3  ct2  VDD VSS vcobuf
xt3 n3  P1  ct3  VDD VSS vcobuf
xt4 n4  P4  ct4  VDD VSS vcobuf
xt5 n5  P2  CT5  VDD VSS vcobuf
.ends ring
