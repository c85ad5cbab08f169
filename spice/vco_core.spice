* vco_core: citclk's VCO core (hand-written): V-to-I stage, five-stage ring, output buffer.
* VCTRL drives only M1's gate in v2i (about 40 fF, see the datasheet); IFLOOR takes the
* ibias floor sink (3 uA); CLK drives one clkbuf_4 input plus 50 fF; CKDIV drives div8.
* PDN high stops the ring (starvers off, stage outputs preset) and opens the V-to-I leg.
.subckt vco_core VCTRL PDN IFLOOR CLK CKDIV VDD VSS
xv2i VCTRL PDN IFLOOR pb nb VDD VSS v2i
xring pb nb PDN rout VDD VSS ring
xbuf rout CLK CKDIV VDD VSS vcobuf
.ends vco_core
