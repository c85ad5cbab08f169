v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcobuf: one phase tap of the citclk VCO, the same on every ring node (hand-written).
IN (a ring node) -> level restorer M1/M2 (small, threshold near VDD/2: it squares the node's starved
edges and adds the same few fF to every node) -> M3/M4 -> node B, which feeds two branches: the phase
driver M9..M12 to PH (one psel phase input), and the taper M5/M6 to CT. On stage 5's tap CT drives
the CLK driver (in vco_core); on the other four CT is left open, so every B carries the same load
and the five phases leave with equal delays. PH and CT are in phase with IN (four inversions).} -600 -460 0 0 0.25 0.25 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -600 -270 0 0 {name=p2 lab=PH}
C {devices/opin.sym} -600 -240 0 0 {name=p3 lab=CT}
C {devices/iopin.sym} -600 -210 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -600 -180 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=A}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {M1/M2 W 0.84/0.42: restorer input, the kit's smallest NMOS and twice it (threshold near VDD/2): under
2 fF on its ring node (a stage's own load is about 9 fF); every node carries one, so the ring stays
equally loaded. It drives M3/M4 alone, so its edges stay clean.} 60 -10 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M5 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l18 lab=B}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l19 lab=CT}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M6 L=0.15 W=2.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l21 lab=CT}
C {devices/lab_pin.sym} 580 100 0 0 {name=l22 lab=B}
C {devices/lab_pin.sym} 620 130 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 0 {name=l24 lab=VSS}
T {M5/M6 W 5/2.5 (2 fingers): taper x2.5 to the CLK driver (stage 5), or the
equal dummy load on B (stages 1 to 4, CT open).} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 580 300 0 0 {name=l26 lab=B}
C {devices/lab_pin.sym} 620 330 0 0 {name=l27 lab=D}
C {devices/lab_pin.sym} 620 300 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l29 lab=D}
C {devices/lab_pin.sym} 580 500 0 0 {name=l30 lab=B}
C {devices/lab_pin.sym} 620 530 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 500 0 0 {name=l32 lab=VSS}
T {M9/M10 W 2/1: phase driver, first inverter.} 660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M11 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 880 300 0 0 {name=l34 lab=D}
C {devices/lab_pin.sym} 920 330 0 0 {name=l35 lab=PH}
C {devices/lab_pin.sym} 920 300 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M12 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l37 lab=PH}
C {devices/lab_pin.sym} 880 500 0 0 {name=l38 lab=D}
C {devices/lab_pin.sym} 920 530 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 920 500 0 0 {name=l40 lab=VSS}
T {M11/M12 W 4/2 (2 fingers): PH driver for one psel phase input (about 3 fF of gate and 8 fF of wire) and
the core's own shielded track to its east edge (about 11 fF): 73 ps rise (10-90%) at ff_hot with VCTRL = VDD
(1.57 GHz, extracted, 10 fF per phase), where psel has 0.3 of a period (190 ps) with both phases at one level.} 960 390 0 0 0.2 0.2 {}
T {No estimated wire loads: the VCO core is drawn (layout/vco_core.tcl), and its extraction brings the real ones.} -600 -700 0 0 0.2 0.2 {}
