* ring: five-stage current-starved ring of citclk's VCO (hand-written).
* PB and NB (from v2i) set every stage's starving current; OUT is the fifth stage's output.
* Five identical ring_stage tiles, repeated (no m=). PDN high presets the stage outputs to
* 0 1 0 1 0 (stages 1 to 5): every stage but the first agrees with its input, so when PDN falls
* a single edge starts from stage 1 and the ring comes up in its fundamental mode at once.
* mpi/mni, a minimum static inverter drawn with the ring, make the active-low preset for
* stages 2 and 4 (it drives two 0.42 um gates; speed does not matter in power-down).
.subckt ring PB NB PDN OUT VDD VSS
xmpi pdnb PDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmni pdnb PDN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*          IN  OUT PB NB SETLO SETHIB VDD VSS
x1 OUT n1  PB NB PDN   VDD    VDD VSS ring_stage
x2 n1  n2  PB NB VSS   pdnb   VDD VSS ring_stage
x3 n2  n3  PB NB PDN   VDD    VDD VSS ring_stage
x4 n3  n4  PB NB VSS   pdnb   VDD VSS ring_stage
x5 n4  OUT PB NB PDN   VDD    VDD VSS ring_stage
.ends ring
