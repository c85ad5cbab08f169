v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: phase-frequency detector of two resettable D flip-flops (D = 1) and an AND reset.
Each flop is the true-single-phase resettable flop: a precharged node X (high while its clock is low), a clocked
NMOS stack that pulls QB low on the clock's rising edge, and an output inverter. A weak inverter (L = 0.5 um) feeds Q back
to QB, so the stored state is static while the clock input rests at either level (FB may stop during start-up).
RST = UP.DN + !RSTN: NAND(UP, DN) then NAND(with RSTN); RSTN low holds both flops reset.
The coincident UP/DN pulse t_rst is the loop NAND -> NAND -> X fall -> QB rise -> Q fall: about 220 ps at tt (175 ps ff_hot, 325 ps ss_cold),
longer than the cp switches' turn-on, so there is no dead zone.} -400 -700 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=REF}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=FB}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=RSTN}
C {devices/opin.sym} -300 -400 0 0 {name=p4 lab=UP}
C {devices/opin.sym} -300 -370 0 0 {name=p5 lab=DN}
C {devices/iopin.sym} -300 -340 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 -310 0 0 {name=p7 lab=VSS}
T {UP flop (clock REF)} 0 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=RST}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=xu1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {M1, M2: precharge X while REF is low; M1 on RST keeps the precharge from fighting M3} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=xu1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=REF}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=xu}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=xu}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=RST}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {M3: RST discharges X (reset)} 400 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M4 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=xu}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=upb}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
T {M4: X low pulls QB high (clears UP); 1.68 overrides the weak keeper M8 quickly (part of t_rst)} 600 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=upb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=REF}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=yu1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=yu1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=xu}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
T {M5, M6: REF rising with X high pulls QB low (sets UP); stack of two 0.84 overrides the weak keeper M7} 800 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=UP}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=upb}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M8 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=upb}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=UP}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
T {M7, M8: weak keeper inverter (0.42/0.5, a tenth of the drive of M4 or M5-M6): holds QB while REF rests} 1200 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 lab=upb}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l35 lab=UP}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M10 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l37 lab=UP}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l38 lab=upb}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 lab=VSS}
T {M9, M10: output inverter 2/1.26, drives the cp's UP inverter, the reset NAND and the keeper (about 8 fF); its fall is part of t_rst} 1600 60 0 0 0.2 0.2 {}
T {DN flop (clock FB), the same sizes} 0 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l42 lab=RST}
C {devices/lab_pin.sym} 20 430 0 0 {name=l43 lab=xd1}
C {devices/lab_pin.sym} 20 400 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l45 lab=xd1}
C {devices/lab_pin.sym} 180 400 0 0 {name=l46 lab=FB}
C {devices/lab_pin.sym} 220 430 0 0 {name=l47 lab=xd}
C {devices/lab_pin.sym} 220 400 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l49 lab=xd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l50 lab=RST}
C {devices/lab_pin.sym} 420 430 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 420 400 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M14 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 580 400 0 0 {name=l54 lab=xd}
C {devices/lab_pin.sym} 620 430 0 0 {name=l55 lab=dnb}
C {devices/lab_pin.sym} 620 400 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l57 lab=dnb}
C {devices/lab_pin.sym} 780 400 0 0 {name=l58 lab=FB}
C {devices/lab_pin.sym} 820 430 0 0 {name=l59 lab=yd1}
C {devices/lab_pin.sym} 820 400 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l61 lab=yd1}
C {devices/lab_pin.sym} 980 400 0 0 {name=l62 lab=xd}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M17 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l66 lab=DN}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l67 lab=dnb}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M18 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l69 lab=dnb}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l70 lab=DN}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l74 lab=dnb}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l75 lab=DN}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M20 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l77 lab=DN}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l78 lab=dnb}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l80 lab=VSS}
T {AND reset with RSTN: rb = NAND(UP, DN), RST = NAND(rb, RSTN) = UP.DN + !RSTN} 0 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M21 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l82 lab=UP}
C {devices/lab_pin.sym} 20 830 0 0 {name=l83 lab=rb}
C {devices/lab_pin.sym} 20 800 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M22 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 180 800 0 0 {name=l86 lab=DN}
C {devices/lab_pin.sym} 220 830 0 0 {name=l87 lab=rb}
C {devices/lab_pin.sym} 220 800 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M23 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l89 lab=rb}
C {devices/lab_pin.sym} 380 800 0 0 {name=l90 lab=UP}
C {devices/lab_pin.sym} 420 830 0 0 {name=l91 lab=rn1}
C {devices/lab_pin.sym} 420 800 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M24 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l93 lab=rn1}
C {devices/lab_pin.sym} 580 800 0 0 {name=l94 lab=DN}
C {devices/lab_pin.sym} 620 830 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 620 800 0 0 {name=l96 lab=VSS}
T {M21-M24: NAND of UP and DN, 0.64 P and 1.26 N stack: its fall is part of t_rst} 0 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 780 800 0 0 {name=l98 lab=rb}
C {devices/lab_pin.sym} 820 830 0 0 {name=l99 lab=RST}
C {devices/lab_pin.sym} 820 800 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 980 800 0 0 {name=l102 lab=RSTN}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l103 lab=RST}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M27 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l105 lab=RST}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l106 lab=rb}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l107 lab=rn2}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=M28 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l109 lab=rn2}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l110 lab=RSTN}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l112 lab=VSS}
T {M25-M28: NAND of rb and RSTN gives RST; M25 2/0.15 as RST's rise drives the four reset gates of both flops (about 6 fF); M26 (RSTN) is static} 800 860 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1100 0 0 {name=Cw_up value=2f m=1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l113 lab=UP}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l114 lab=VSS}
C {devices/capa.sym} 200 1100 0 0 {name=Cw_dn value=2f m=1}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l115 lab=DN}
C {devices/lab_pin.sym} 200 1130 0 0 {name=l116 lab=VSS}
C {devices/capa.sym} 400 1100 0 0 {name=Cw_rst value=2f m=1}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l117 lab=RST}
C {devices/lab_pin.sym} 400 1130 0 0 {name=l118 lab=VSS}
C {devices/capa.sym} 600 1100 0 0 {name=Cw_rb value=1f m=1}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l119 lab=rb}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l120 lab=VSS}
T {Estimated wire loads: UP and DN run to the cp and back to the reset NAND (2 fF each); RST runs to both flops (2 fF); rb is local (1 fF)} 0 1160 0 0 0.2 0.2 {}
