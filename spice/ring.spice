* ring: five-stage current-starved ring of citclk's VCO (hand-written).
* PB and NB (from v2i) set every stage's starving current; OUT is the fifth stage's output.
* Five identical ring_stage tiles, repeated (no m=). PDN high presets the stage outputs to
* 0 1 0 1 0 (stages 1 to 5): every stage but the first agrees with its input, so when PDN falls
* a single edge starts from stage 1 and the ring comes up in its fundamental mode at once.
* xpdn (kit inverter) makes the active-low preset for stages 2 and 4.
.subckt ring PB NB PDN OUT VDD VSS
xpdn PDN VSS VSS VDD VDD pdnb sky130_fd_sc_hd__inv_1
*          IN  OUT PB NB SETLO SETHIB VDD VSS
x1 OUT n1  PB NB PDN   VDD    VDD VSS ring_stage
x2 n1  n2  PB NB VSS   pdnb   VDD VSS ring_stage
x3 n2  n3  PB NB PDN   VDD    VDD VSS ring_stage
x4 n3  n4  PB NB VSS   pdnb   VDD VSS ring_stage
x5 n4  OUT PB NB PDN   VDD    VDD VSS ring_stage
.ends ring
