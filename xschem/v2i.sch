v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {v2i: linearised V-to-I stage of the citclk VCO (hand-written).
I = (VCTRL - V_GS)/R_vi + I_floor: M1 is wide and long enough to run near V_T over the whole
range, so V_GS moves little and R_vi (res_high_po, about 4.0 kohm) sets the slope. M3 (lvt diode)
turns the leg current into PB for the ring's PMOS starvers; M4/M5 copy it into NB for the NMOS
starvers; both starvers take the leg's current (1:1). IFLOOR (an ibias sink of 3 uA) pulls the floor current through M3, so the ring
keeps running at 20-40 MHz with M1 off. PDN high: M2 opens the leg, M6 lifts PB to VDD,
M7 grounds NB; the ring starves to a stop.} -600 -560 0 0 0.25 0.25 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=VCTRL}
C {devices/ipin.sym} -600 -270 0 0 {name=p2 lab=PDN}
C {devices/iopin.sym} -600 -240 0 0 {name=p3 lab=IFLOOR}
C {devices/opin.sym} -600 -210 0 0 {name=p4 lab=PB}
C {devices/opin.sym} -600 -180 0 0 {name=p5 lab=NB}
C {devices/iopin.sym} -600 -150 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 -120 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M1 L=0.5 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 lab=PB}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=VCTRL}
C {devices/lab_pin.sym} 20 130 0 0 {name=l3 lab=SRC}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=VSS}
T {M1 lvt W 160 (16 x 10) L 0.5: the V-to-I device. Low V_T and wide, so it runs near V_T with the
largest gm its current allows and leaves the most of VCTRL's range above V_GS (the high end at ss_cold).
At 400 MHz (schematic with the drawn tile's 4 fF a ring node) its leg carries about 40 uA (tt), 58 uA (ss_cold), 45 uA (ff_hot), so
gm R_vi is 3.7, 6.4 and 3.1: V_GS moves little and R_vi sets K_VCO (review R-5). Its gate is about
0.7 pF on VCTRL, beside C2's 3.6 pF.} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 500 0 0 {name=R1a W=1.41 L=3.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 470 0 0 {name=l100 lab=SRC}
C {devices/lab_pin.sym} -300 530 0 0 {name=l101 lab=RV1}
C {devices/lab_pin.sym} -320 500 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -150 500 0 0 {name=R1b W=1.41 L=3.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -150 470 0 0 {name=l103 lab=RV1}
C {devices/lab_pin.sym} -150 530 0 0 {name=l104 lab=RV2}
C {devices/lab_pin.sym} -170 500 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=R1c W=1.41 L=3.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l106 lab=RV2}
C {devices/lab_pin.sym} 0 530 0 0 {name=l107 lab=RV3}
C {devices/lab_pin.sym} -20 500 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 150 500 0 0 {name=R1d W=1.41 L=3.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 470 0 0 {name=l109 lab=RV3}
C {devices/lab_pin.sym} 150 530 0 0 {name=l110 lab=RB}
C {devices/lab_pin.sym} 130 500 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -450 500 0 0 {name=R1x W=1.41 L=3.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -450 470 0 0 {name=l112 lab=VSS}
C {devices/lab_pin.sym} -450 530 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} -470 500 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 500 0 0 {name=R1y W=1.41 L=3.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 470 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 300 530 0 0 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 280 500 0 0 {name=l117 lab=VSS}
T {R_vi: four unit strips of res_high_po W 1.41 L 3.0 in series (R1a-R1d), about 4.0 kohm at tt
(1.1 x at ss_cold, 0.9 x at ff_hot), with a dummy strip at each end (R1x, R1y, both ends on VSS) so that
the four see the same neighbours when drawn. Sets dI/dVCTRL, hence K_VCO, and tracks R_P of the loop
filter over the resistor corner. W 1.41 is a precision width of the kit's generator.} -300 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M2 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l8 lab=RB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 lab=PDNB}
C {devices/lab_pin.sym} 20 330 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l11 lab=VSS}
T {M2 W 10 L 0.15: power-down switch at the foot of R_vi; about 30 ohm on at ss_cold,
under 1% of R_vi, and it costs M1 no headroom.} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=M3 L=0.5 W=25 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l13 lab=PB}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l14 lab=PB}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l15 lab=VDD}
T {M3 lvt W 25 (5 x 5) L 0.5: the PMOS diode; low V_T and wide so that PB sits high and M1 keeps
its V_DS above saturation at ss_cold, 1.62 V, VCTRL 1.1 V. The ring's PMOS starvers (W 25, same finger)
take 25/25 = 1.0 of its current. It was 0.71 (7 fingers) until every ring node carried a phase tap:
the five restorers and their risers add about 40% to each node's extracted load, and the ring
current follows at the same v2i current, so f(VCTRL) and the vstart replica's aim stay near
where they were (6 fingers, 0.83, left f(1.1 V) at 510 MHz at ss_cold, extracted).} 460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -100 0 0 {name=M4 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l17 lab=PB}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l18 lab=NB}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l19 lab=VDD}
T {M4 lvt W 10 L 0.5: 10/25 of M3, so the NB leg costs 0.4 of the leg current.} 860 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M5 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l20 lab=NB}
C {devices/lab_pin.sym} 780 100 0 0 {name=l21 lab=NB}
C {devices/lab_pin.sym} 820 130 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 820 100 0 0 {name=l23 lab=VSS}
T {M5 W 4 (2 x 2) L 0.5: NB diode, on the ring starvers' 2 um finger; the ring's NMOS starvers (W 10) take 2.5 x its current,
1.0 x the leg, as the PMOS starvers do.} 860 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 380 100 0 0 {name=l25 lab=PDNB}
C {devices/lab_pin.sym} 420 130 0 0 {name=l26 lab=PB}
C {devices/lab_pin.sym} 420 100 0 0 {name=l27 lab=VDD}
T {M6 W 1: lifts PB to VDD in power-down (PMOS starvers off); carries the 3 uA floor then.} 460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l28 lab=NB}
C {devices/lab_pin.sym} 780 300 0 0 {name=l29 lab=PDN}
C {devices/lab_pin.sym} 820 330 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 820 300 0 0 {name=l31 lab=VSS}
T {M7 W 0.5: grounds NB in power-down (NMOS starvers off).} 860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l33 lab=PDN}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l34 lab=PDNB}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l35 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l36 lab=PDNB}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l37 lab=PDN}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l39 lab=VSS}
T {M8/M9: local PDN inverter for M2 and M6; minimum size, static.} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R2 W=1.41 L=1.41 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l40 lab=PB}
C {devices/lab_pin.sym} 400 330 0 0 {name=l41 lab=IFLOOR}
C {devices/lab_pin.sym} 380 300 0 0 {name=l42 lab=VSS}
T {R2 W 1.41 L 1.41 (about 0.55 kohm, a precision width): joins the floor sink to the diode node; 3 uA drops 1.5 mV.} 460 290 0 0 0.2 0.2 {}
T {No estimated wire loads: the VCO core is drawn (layout/vco_core.tcl), and its extraction brings the real ones.} -600 -700 0 0 0.2 0.2 {}
