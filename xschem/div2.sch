v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2: TSPC divide-by-2 with reset (positive-edge toggle).
Stage 1 (M1-M3): a = not s while CK is low.  Stage 2 (M6-M8): b precharged while CK is low, b = not a while CK is high.
Stage 3 (M9-M11): s = not b while CK is high, held while CK is low; s feeds back as D, so s toggles on every CK rise.
Q = s through two inverters (M13-M16): Q toggles on every CK rise and drives the next stage's CK.
RSTN low: M5 forces a = 1 (M4 cuts its pull-down) and M12 forces s = 1, so Q = 1 and b follows a
consistently (b = 0 while CK is high); no node is left floating with CK stopped at either level. M5 and M12 overpower
the keepers, so reset has one stable state at every corner (from the wrong one, Q rises within 0.7 ns at ss_cold).
After release the first CK rise toggles Q to 0; three stages with Q = 1 in reset give FB's first rise on the 8th CK rise.
Size targets: a div8 divides up to 2.75 GHz at ss, 1.62 V, -20 C (4.0 GHz tt, 5.0 GHz ff, 1.98 V, 105 C) and at 1 MHz at ff, 105 C
(keepers M17-M26); about 24 uA for a div8 at 400 MHz (tt). CK input: about 10 fF of gates.
Drawn (extracted tiles): a div8 divides up to 1.4 GHz at ss_cold (CK from a clkbuf_4), 68 uA at 400 MHz (tt), CK input about 15 fF.} -200 -380 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} -400 50 0 0 {name=p2 lab=RSTN}
C {devices/opin.sym} -300 0 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -300 50 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 100 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=s}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=x1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {M1, M2 W 1.26: series pull-up of a; 1.5x the NMOS so the two-high stack charges a within half a CK period at ss_cold} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=x1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=CK}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=s}
C {devices/lab_pin.sym} 20 230 0 0 {name=l11 lab=x3}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 lab=VSS}
T {M3, M4 W 0.84: pull-down of a through the reset cut; 2x minimum so the stack of two matches one 0.42 device} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l13 lab=x3}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 lab=RSTN}
C {devices/lab_pin.sym} 20 330 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -150 100 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 70 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -170 100 0 0 {name=l18 lab=RSTN}
C {devices/lab_pin.sym} -130 130 0 0 {name=l19 lab=a}
C {devices/lab_pin.sym} -130 100 0 0 {name=l20 lab=VDD}
T {M5 W 0.84: reset pull-up of a (M4 cuts a's stack). With CK and b high it meets a's keeper M17-M18, and unless it wins the
tile has a second stable reset state (a about 0.5 V, b high, s low, Q low): at ss_cold it needs 0.48 um, so 0.42 lost (FB held low
in reset); 0.84, as M19-M20 in its diffusion} -360 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=M6 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 280 100 0 0 {name=l22 lab=CK}
C {devices/lab_pin.sym} 320 130 0 0 {name=l23 lab=b}
C {devices/lab_pin.sym} 320 100 0 0 {name=l24 lab=VDD}
T {M6 W 1.26: precharge of b in the CK-low half} 340 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l25 lab=b}
C {devices/lab_pin.sym} 280 200 0 0 {name=l26 lab=a}
C {devices/lab_pin.sym} 320 230 0 0 {name=l27 lab=x2}
C {devices/lab_pin.sym} 320 200 0 0 {name=l28 lab=VSS}
T {M7, M8 W 0.84: evaluate stack of b; sets the CK-rise to b-fall delay, the first half of the toggle path} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l29 lab=x2}
C {devices/lab_pin.sym} 280 300 0 0 {name=l30 lab=CK}
C {devices/lab_pin.sym} 320 330 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 320 300 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=M9 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 580 100 0 0 {name=l34 lab=b}
C {devices/lab_pin.sym} 620 130 0 0 {name=l35 lab=s}
C {devices/lab_pin.sym} 620 100 0 0 {name=l36 lab=VDD}
T {M9 W 1.26: pull-up of s while b is low (CK high)} 640 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l37 lab=s}
C {devices/lab_pin.sym} 580 200 0 0 {name=l38 lab=b}
C {devices/lab_pin.sym} 620 230 0 0 {name=l39 lab=x4}
C {devices/lab_pin.sym} 620 200 0 0 {name=l40 lab=VSS}
T {M10, M11 W 0.84: pull-down stack of s, the second half of the toggle path} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l41 lab=x4}
C {devices/lab_pin.sym} 580 300 0 0 {name=l42 lab=CK}
C {devices/lab_pin.sym} 620 330 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 620 300 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 100 0 0 {name=M12 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 70 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 430 100 0 0 {name=l46 lab=RSTN}
C {devices/lab_pin.sym} 470 130 0 0 {name=l47 lab=s}
C {devices/lab_pin.sym} 470 100 0 0 {name=l48 lab=VDD}
T {M12 W 1.26: reset of s = 1; with a = 1 the stack M10-M11 is off in reset. With CK low (b precharged) it meets s's low keeper
M23-M24, which holds a second reset state (s about 0.3 V, Q low) unless M12 wins: at ss_cold it needs 0.68 um, so 0.42 lost;
1.26 (1.85x), as M25-M26 in its diffusion} 380 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=M13 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 880 100 0 0 {name=l50 lab=s}
C {devices/lab_pin.sym} 920 130 0 0 {name=l51 lab=sb}
C {devices/lab_pin.sym} 920 100 0 0 {name=l52 lab=VDD}
T {M13-M16: two inverters isolate the dynamic node s from Q's load. The third tile's Q is FB, about 20 fF beyond its own drains
(12 fF of wire, 7.5 fF of inputs: the pfd's FB, divwin's FB inverter and NAND, the lock detector's clkbuf_1). M15/M16 3.78/1.68
(three fingers of 1.26/0.56) give FB a 10-90% rise of about 180 ps at ss_cold in the pll bench, near REF's 135 from its buf_2, so
the pfd's two inputs switch alike past VDD/2; 0.84/0.42 gave about 510 ps (div8 and these loads alone), and the loop pulled FB's
crossing early (the pll bench's phase offset read -124 ps).
M13/M14 1.26/0.56 (the first finger of the same diffusion) drive M15/M16 at a fanout of about 3 and add 0.56 um of gate to s.
The tiles are identical, so Q1 and Q2 drive the next CK (7 to 10 fF) as fast; the cost is about 8 uA for a div8 at 400 MHz (tt)} 940 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M14 L=0.15 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l53 lab=sb}
C {devices/lab_pin.sym} 880 200 0 0 {name=l54 lab=s}
C {devices/lab_pin.sym} 920 230 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 920 200 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=M15 L=0.15 W=3.78 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l58 lab=sb}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l59 lab=Q}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=M16 L=0.15 W=1.68 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l61 lab=Q}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l62 lab=sb}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l64 lab=VSS}
T {Keepers (M17-M26): without them a, b and s float for half a CK period, and at ff, 105 C, 1.98 V leakage moved a floating node
by about 40 mV/ns, so the divider failed below about 100 MHz; the VCO's floor and the later stages (CK/2, CK/4) run slower.
Each keeper holds one floating state only, so the cell is static (a div8 divides at 1 MHz at ff, 105 C). Five of the nine states need no fight
(M19-M20, M23-M24, M25-M26 are gated off whenever the node is driven the other way); M17-M18 and M21-M22 meet the evaluating stack
for the few ps around a CK rise, so their clock device is long (L 0.5) and the node-gated one minimal, to keep critical nodes light.} 0 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l73 lab=a}
C {devices/lab_pin.sym} -20 750 0 0 {name=l74 lab=b}
C {devices/lab_pin.sym} 20 780 0 0 {name=l75 lab=k1}
C {devices/lab_pin.sym} 20 750 0 0 {name=l76 lab=VSS}
T {M17 0.42/0.15, M18 0.42/0.5: hold a low while CK and b are high (s low, M2 and M3 off); weak, since a rising CK finds b still high} 40 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=M18 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 820 0 0 {name=l77 lab=k1}
C {devices/lab_pin.sym} -20 850 0 0 {name=l78 lab=CK}
C {devices/lab_pin.sym} 20 880 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 20 850 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 280 750 0 0 {name=l82 lab=a}
C {devices/lab_pin.sym} 320 780 0 0 {name=l83 lab=k3}
C {devices/lab_pin.sym} 320 750 0 0 {name=l84 lab=VDD}
T {M19, M20 0.84/0.15 (M5's diffusion): hold b high while a and s are low (CK high after s fell); off whenever b must fall (a high) or is held low (s high)} 340 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 850 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 820 0 0 {name=l85 lab=k3}
C {devices/lab_pin.sym} 280 850 0 0 {name=l86 lab=s}
C {devices/lab_pin.sym} 320 880 0 0 {name=l87 lab=b}
C {devices/lab_pin.sym} 320 850 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 0 {name=l89 lab=b}
C {devices/lab_pin.sym} 580 750 0 0 {name=l90 lab=s}
C {devices/lab_pin.sym} 620 780 0 0 {name=l91 lab=k2}
C {devices/lab_pin.sym} 620 750 0 0 {name=l92 lab=VSS}
T {M21 0.42/0.15, M22 0.42/0.5: hold b low while CK and s are high (a fell after b did); weak, since a rising CK finds s still high} 640 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 850 0 0 {name=M22 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 820 0 0 {name=l93 lab=k2}
C {devices/lab_pin.sym} 580 850 0 0 {name=l94 lab=CK}
C {devices/lab_pin.sym} 620 880 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 620 850 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 720 0 0 {name=l97 lab=s}
C {devices/lab_pin.sym} 880 750 0 0 {name=l98 lab=sb}
C {devices/lab_pin.sym} 920 780 0 0 {name=l99 lab=k4}
C {devices/lab_pin.sym} 920 750 0 0 {name=l100 lab=VSS}
T {M23, M24 0.42/0.15: hold s low while b is high (CK low: b precharged); b falling to raise s turns them off} 940 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 850 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 820 0 0 {name=l101 lab=k4}
C {devices/lab_pin.sym} 880 850 0 0 {name=l102 lab=b}
C {devices/lab_pin.sym} 920 880 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 920 850 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=M25 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l106 lab=CK}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l107 lab=k5}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l108 lab=VDD}
T {M25, M26 1.26/0.15 (M12's diffusion): hold s high while CK is low; off while CK is high, so never against M10-M11} 1240 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 850 0 0 {name=M26 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 820 0 0 {name=l109 lab=k5}
C {devices/lab_pin.sym} 1180 850 0 0 {name=l110 lab=sb}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l111 lab=s}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l112 lab=VDD}
