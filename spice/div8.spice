* div8: divide-by-8 for citclk, three TSPC divide-by-2 stages in ripple (hand-written).
* Each div2 toggles its Q on every rise of its CK; Q of one stage clocks the next.
* RSTN low holds every Q at 1 (static, with CK running or stopped); after release
* the 1st CK rise takes Q1 to 0, and FB's first rise comes on the 8th CK rise, as
* if FB had last risen at the release: the PLL's first phase error stays small.
* Every node of div2 is driven or kept, so the divider is static (checked at 1 MHz, ff_hot).
* Above its highest frequency it stalls (FB stops): it must count above the ring's
* unstarved speed plus 10% at every corner. Schematic, first sizes: 2.75 GHz ss_cold, 4.0 GHz
* tt, 5.0 GHz ff_hot. Drawn (extracted div2 and divwin, CK from a clkbuf_4, ss_cold): by 8 up to
* 1.4 GHz, wrong at 1.5 GHz, as before the output and reset devices grew; the test clock is
* 872 MHz. 68 uA at 400 MHz (tt, drawn, divwin's 10.8 among them; 57 with the first output
* and reset sizes). CK input about 15 fF, RSTN about 30 fF (drawn, tt, charge over VDD).
* FB: a static inverter output (3.78/1.68) for about 20 fF (12 fF of wire; the pfd, divwin and
* the lock detector's clkbuf_1, 7.5 fF), so that its edge is near REF's at the pfd: 10-90%
* rise about 180 ps against REF's 135 in the pll bench at ss_cold (0.84/0.42: about 510 ps in a
* deck of div8 and these loads, and the pll bench's phase offset read -124 ps). CK rise to FB
* rise 0.9 to 1.8 ns.
* WIN, the lock detector's window: high from one CK period before FB's rise to one after
* it, decoded by divwin from Q1, Q2 and FB (no CK load; the first stage is as before).
.subckt div8 CK RSTN FB WIN VDD VSS
X1 CK RSTN q1 VDD VSS div2
X2 q1 RSTN q2 VDD VSS div2
X3 q2 RSTN FB VDD VSS div2
* set in state 7, cleared in state 1 or by RSTN: both edges come a Q1 fall after a CK rise
X4 q1 q2 FB RSTN WIN VDD VSS divwin
.ends div8
