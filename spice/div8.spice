* div8: divide-by-8 for citclk, three TSPC divide-by-2 stages in ripple (hand-written).
* Each div2 toggles its Q on every rise of its CK; Q of one stage clocks the next.
* RSTN low holds every Q at 1 (static, with CK running or stopped); after release
* the 1st CK rise takes Q1 to 0, and FB's first rise comes on the 8th CK rise, as
* if FB had last risen at the release: the PLL's first phase error stays small.
* Every node of div2 is driven or kept, so the divider is static (checked at 1 MHz, ff_hot).
* Above its highest frequency it stalls (FB stops): it must count above the ring's
* unstarved speed plus 10% at every corner. Schematic: 2.75 GHz ss_cold (2.72 with divwin's
* inverter on Q1; CK through 100 ohm), 4.0 GHz tt, 5.0 GHz ff_hot; about 30 uA at 400 MHz
* (tt), 5.5 of them divwin's (10.8 drawn: its inner nodes carry 2 to 5 fF of wire).
* CK input: about 10 fF of gates (stage 1); RSTN: about 8 fF; FB: a static inverter
* output (0.84/0.42) for the PFD's 3 to 5 fF; CK rise to FB rise 0.6 to 1.2 ns.
* WIN, the lock detector's window: high from one CK period before FB's rise to one after
* it, decoded by divwin from Q1, Q2 and FB (no CK load; the first stage is as before).
.subckt div8 CK RSTN FB WIN VDD VSS
X1 CK RSTN q1 VDD VSS div2
X2 q1 RSTN q2 VDD VSS div2
X3 q2 RSTN FB VDD VSS div2
* set in state 7, cleared in state 1 or by RSTN: both edges come a Q1 fall after a CK rise
X4 q1 q2 FB RSTN WIN VDD VSS divwin
.ends div8
