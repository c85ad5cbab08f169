v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divwin: the lock window WIN of div8, decoded from its stage outputs Q1, Q2, FB (static CMOS; no load on CK).
Counting CK rises c after FB's rise, (Q1,Q2,FB) run 0:(1,1,1) 1:(0,1,1) 2:(1,0,1) 3:(0,0,1) 4:(1,1,0) 5:(0,1,0) 6:(1,0,0) 7:(0,0,0).
Each input sees one minimum inverter (M1-M6, about 1.3 fF): Q1 also clocks div2 stage 2, and its edges are what limits div8's speed.
s7b = NAND(q1b, q2b, fbb) (M7-M12) is low in state 7 only; c1b = NAND(q1b, FB) (M13-M16) is low in states 1 and 3. Each is entered
only by Q1 falling, and Q2 and FB change only after Q1 rises (q1b has fallen by then), so neither glitches in the ripple
(decoding "all three equal" would glitch low in 7 -> 0, just where the locked REF samples WIN).
A NAND latch (M17-M26) sets on s7b and clears on c1b or while RSTN is low: WIN is high from one Q1-fall delay after the 7th CK rise
to one after the 9th, two CK periods whatever the gate delays. FB rises later than its CK rise by the ripple of stages 2 and 3;
the slow inverters M27-M30 delay both WIN edges alike by about as much, so the window is centred on FB's rise, one CK period
either side (400 MHz, div bench: 1.006 / 1.012 CK periods before / after at tt, 1.006 / 1.033 ss_cold, 1.008 / 0.999 ff_hot as schematic;
1.002 / 1.033, 1.005 / 1.073, 1.007 / 1.007 drawn, with div2 drawn).} -400 -560 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=Q1}
C {devices/ipin.sym} -400 50 0 0 {name=p2 lab=Q2}
C {devices/ipin.sym} -400 100 0 0 {name=p3 lab=FB}
C {devices/ipin.sym} -400 150 0 0 {name=p4 lab=RSTN}
C {devices/opin.sym} -300 0 0 0 {name=p5 lab=WIN}
C {devices/iopin.sym} -300 50 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 100 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=Q1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=q1b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=q1b}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=Q1}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=Q2}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 lab=q2b}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l13 lab=q2b}
C {devices/lab_pin.sym} 180 100 0 0 {name=l14 lab=Q2}
C {devices/lab_pin.sym} 220 130 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=FB}
C {devices/lab_pin.sym} 420 30 0 0 {name=l19 lab=fbb}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l21 lab=fbb}
C {devices/lab_pin.sym} 380 100 0 0 {name=l22 lab=FB}
C {devices/lab_pin.sym} 420 130 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 100 0 0 {name=l24 lab=VSS}
T {M1-M6 0.42/0.42, minimum: q1b, q2b, fbb. Decoding from Q1 itself with 0.84 PMOS stacks
put about 4 fF on Q1 (stage 2's CK, about 10 fF) and cost div8 about 5% of its fastest at
ss_cold; one minimum inverter costs 1 to 3% (schematic, CK through 100 ohm).} 0 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 680 0 0 0 {name=l26 lab=q1b}
C {devices/lab_pin.sym} 720 30 0 0 {name=l27 lab=s7b}
C {devices/lab_pin.sym} 720 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 820 0 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 800 0 0 0 {name=l30 lab=q2b}
C {devices/lab_pin.sym} 840 30 0 0 {name=l31 lab=s7b}
C {devices/lab_pin.sym} 840 0 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 940 0 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 920 0 0 0 {name=l34 lab=fbb}
C {devices/lab_pin.sym} 960 30 0 0 {name=l35 lab=s7b}
C {devices/lab_pin.sym} 960 0 0 0 {name=l36 lab=VDD}
T {M10-M12 W 0.42, minimum: s7b's pull-ups;
any low input ends the set pulse} 700 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l37 lab=s7b}
C {devices/lab_pin.sym} 680 100 0 0 {name=l38 lab=q1b}
C {devices/lab_pin.sym} 720 130 0 0 {name=l39 lab=x1}
C {devices/lab_pin.sym} 720 100 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l41 lab=x1}
C {devices/lab_pin.sym} 680 200 0 0 {name=l42 lab=q2b}
C {devices/lab_pin.sym} 720 230 0 0 {name=l43 lab=x2}
C {devices/lab_pin.sym} 720 200 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l45 lab=x2}
C {devices/lab_pin.sym} 680 300 0 0 {name=l46 lab=fbb}
C {devices/lab_pin.sym} 720 330 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 720 300 0 0 {name=l48 lab=VSS}
T {M7-M9 W 0.84: s7b's pull-down, three in series: the set
edge. q1b, the last to rise, next to the output, so the
stack's inner nodes are already low} 760 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l50 lab=q1b}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l51 lab=c1b}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1420 0 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l54 lab=FB}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l55 lab=c1b}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l57 lab=c1b}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l58 lab=q1b}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l59 lab=x3}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l61 lab=x3}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l62 lab=FB}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l64 lab=VSS}
T {M13-M16 W 0.42, minimum: c1b = NAND(q1b, FB). The clear crosses
one latch gate (M24) where the set crosses two (M19, then M21-M23),
so the clear's gates are the weak ones: the width stays 2 CK periods} 1300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l66 lab=s7b}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l67 lab=a}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l70 lab=b}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l71 lab=a}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l73 lab=a}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l74 lab=s7b}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l75 lab=x4}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l77 lab=x4}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l78 lab=b}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l80 lab=VSS}
T {M17-M20: a = NAND(s7b, b), the latch's set side. M19 W 0.84 raises a
on the set; M17, M18 W 0.84 in series lower it after a clear;
M20 holds a high while b is low, W 0.84 to share M19's diffusion} 1800 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l82 lab=c1b}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l83 lab=b}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2420 0 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 -30 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 2400 0 0 0 {name=l86 lab=a}
C {devices/lab_pin.sym} 2440 30 0 0 {name=l87 lab=b}
C {devices/lab_pin.sym} 2440 0 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2540 0 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 -30 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l90 lab=RSTN}
C {devices/lab_pin.sym} 2560 30 0 0 {name=l91 lab=b}
C {devices/lab_pin.sym} 2560 0 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 70 0 0 {name=l93 lab=b}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l94 lab=a}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l95 lab=x5}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 170 0 0 {name=l97 lab=x5}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l98 lab=c1b}
C {devices/lab_pin.sym} 2320 230 0 0 {name=l99 lab=x6}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 270 0 0 {name=l101 lab=x6}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l102 lab=RSTN}
C {devices/lab_pin.sym} 2320 330 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 2320 300 0 0 {name=l104 lab=VSS}
T {M21-M26: b = NAND(a, c1b, RSTN) = not WIN, the latch's clear side.
M21-M23 W 0.84 in series lower b once a rises (a next to the output: the set edge);
M24 W 0.42 raises b on c1b (the clear edge); M25 W 0.42 holds b high while a is low;
M26 W 0.42: RSTN low holds b high, so WIN is low in reset whatever the stages hold} 2360 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=M27 L=0.4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -30 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l106 lab=b}
C {devices/lab_pin.sym} 2920 30 0 0 {name=l107 lab=d1}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2900 100 0 0 {name=M28 L=0.4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 70 0 0 {name=l109 lab=d1}
C {devices/lab_pin.sym} 2880 100 0 0 {name=l110 lab=b}
C {devices/lab_pin.sym} 2920 130 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2920 100 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3100 0 0 0 {name=M29 L=0.4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -30 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l114 lab=d1}
C {devices/lab_pin.sym} 3120 30 0 0 {name=l115 lab=d2}
C {devices/lab_pin.sym} 3120 0 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3100 100 0 0 {name=M30 L=0.4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 70 0 0 {name=l117 lab=d2}
C {devices/lab_pin.sym} 3080 100 0 0 {name=l118 lab=d1}
C {devices/lab_pin.sym} 3120 130 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 3120 100 0 0 {name=l120 lab=VSS}
T {M27-M30 0.42/0.4: two slow inverters delay both WIN edges alike, by about the ripple of
div2 stages 2 and 3 (Q1 rise to FB rise) less the decode's own delay, so the window is centred
on FB's rise at every corner (gate delays against gate delays; the width stays two CK periods).
L 0.4 makes the delay with two devices a stage; 0.5 put the window 0.04 CK period late.} 2860 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -30 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l122 lab=d2}
C {devices/lab_pin.sym} 3320 30 0 0 {name=l123 lab=WIN}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3300 100 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 70 0 0 {name=l125 lab=WIN}
C {devices/lab_pin.sym} 3280 100 0 0 {name=l126 lab=d2}
C {devices/lab_pin.sym} 3320 130 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 3320 100 0 0 {name=l128 lab=VSS}
T {M31, M32 0.84/0.42: WIN's driver, as div2's Q inverter:
the ctl's flop D input plus about 5 fF of wire, edges of about 0.1 ns} 3360 -80 0 0 0.2 0.2 {}
