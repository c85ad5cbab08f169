* vco_core: citclk's VCO core (hand-written): V-to-I stage, five-stage ring with a phase tap on
* every node, CLK driver.
* VCTRL drives only M1's gate in v2i (about 40 fF, see the datasheet); IFLOOR takes the
* ibias floor sink (3 uA); CLK drives one clkbuf_4 input plus 50 fF. P0..P4 are the ring's five
* phases, full swing, each 72 deg after the one before (ring nodes 1, 3, 5, 2, 4), each sized
* for one psel phase input (about 3 fF of gate and 8 fF of wire); P2 and CLK are in phase.
* PDN high stops the ring (starvers off, stage outputs preset) and opens the V-to-I leg.
.subckt vco_core VCTRL PDN IFLOOR CLK P0 P1 P2 P3 P4 VDD VSS
xv2i VCTRL PDN IFLOOR pb nb VDD VSS v2i
xring pb nb PDN P0 P1 P2 P3 P4 ct5 VDD VSS ring
* CLK driver on stage 5's taper, x3: about 60 fF of load (clkbuf_4 input, 50 fF, wire) gives
* edges near 50 ps at tt; 6 fingers of 2.5/1.25 to fit the tap row; junction areas as xschem
* gives a 6-finger device
xm7 CLK ct5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=15 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
xm8 CLK ct5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=7.5 nf=6 ad=1.0875 as=1.45 pd=9.24 ps=12.32
.ends vco_core
