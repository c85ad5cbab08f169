v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcobuf: output buffer of the citclk VCO (hand-written).
IN (the ring's last stage) -> level restorer (two small static inverters, threshold near VDD/2,
that square the ring's starved edges into full-swing ones) -> node B, which feeds two branches:
a tapered chain (x2.5, x3) to CLK, sized for one clkbuf_4 input plus 50 fF, and a separate
two-inverter tap to CKDIV for the divider, so the divider's load never sits on CLK.
CLK and CKDIV are in phase with IN (four inversions each).} -600 -460 0 0 0.25 0.25 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -600 -270 0 0 {name=p2 lab=CLK}
C {devices/opin.sym} -600 -240 0 0 {name=p3 lab=CKDIV}
C {devices/iopin.sym} -600 -210 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -600 -180 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=A}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {M1/M2 W 1/0.5: restorer input, small so that it adds about 2 fF to one ring node (a stage's own load is about 9 fF).} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l11 lab=B}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l13 lab=B}
C {devices/lab_pin.sym} 280 100 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 320 130 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 100 0 0 {name=l16 lab=VSS}
T {M3/M4 W 2/1: restorer output, x2; drives both branches (about 12 fF).} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M5 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l18 lab=B}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l19 lab=C}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M6 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l21 lab=C}
C {devices/lab_pin.sym} 580 100 0 0 {name=l22 lab=B}
C {devices/lab_pin.sym} 620 130 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 0 {name=l24 lab=VSS}
T {M5/M6 W 5/2.5: taper x2.5.} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M7 L=0.15 W=15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l26 lab=C}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l27 lab=CLK}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M8 L=0.15 W=7.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l29 lab=CLK}
C {devices/lab_pin.sym} 880 100 0 0 {name=l30 lab=C}
C {devices/lab_pin.sym} 920 130 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 920 100 0 0 {name=l32 lab=VSS}
T {M7/M8 W 15/7.5 (3 fingers): CLK driver, x3; about 60 fF of load (clkbuf_4 input, 50 fF, wire)
gives edges near 50 ps at tt.} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 580 300 0 0 {name=l34 lab=B}
C {devices/lab_pin.sym} 620 330 0 0 {name=l35 lab=D}
C {devices/lab_pin.sym} 620 300 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l37 lab=D}
C {devices/lab_pin.sym} 580 500 0 0 {name=l38 lab=B}
C {devices/lab_pin.sym} 620 530 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 620 500 0 0 {name=l40 lab=VSS}
T {M9/M10 W 2/1: divider tap, first inverter.} 660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 880 300 0 0 {name=l42 lab=D}
C {devices/lab_pin.sym} 920 330 0 0 {name=l43 lab=CKDIV}
C {devices/lab_pin.sym} 920 300 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l45 lab=CKDIV}
C {devices/lab_pin.sym} 880 500 0 0 {name=l46 lab=D}
C {devices/lab_pin.sym} 920 530 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 920 500 0 0 {name=l48 lab=VSS}
T {M11/M12 W 4/2: CKDIV driver for the div8's first stage (about 7 fF) and its wire; sharp edges
for the TSPC clock.} 960 390 0 0 0.2 0.2 {}
T {No estimated wire loads: the VCO core is drawn (layout/vco_core.tcl), and its extraction brings the real ones.} -600 -700 0 0 0.2 0.2 {}
