v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: current-steering charge pump, I_CP = 10 uA.
The UP source MP9 and the DN sink MN4 conduct all the time; transmission gates steer each current either into OUT or into a
dummy node VD that the unity-gain buffer (MN40-MN43, MP40-MP41) holds at V(OUT). The sources' drains pu and nu therefore sit
at V(OUT) in both states: no node collapses while a switch is off (design review DR-4), and the charge into OUT per pulse is
I_CP times the time the OUT gates are on. While both pulses are off, UP's 10 uA flows through VD into the DN sink, so the buffer
carries only their difference. Bias: NBCP (ibias sinks 10 uA) feeds the PMOS diode MP3; MP9 copies it 1:1; MP6 (half of MP3)
feeds 5 uA into the NMOS diode MN1, which MN4 (two units of MN1) copies 2:1 to 10 uA, and MN42 (one unit) to the buffer's 5 uA.
UPB = NAND(UP, PDNB) and UPD = UP through a transmission gate of equal delay (DN likewise), so each pair crosses at one instant.
PDN high: the NANDs hold UPB and DNB high, MN33 and MN37 hold UPD and DND low (OUT gates off), MP7 and MN6 stop the source and the
sink and MN43 the buffer; the diodes MP3 and MN1 stay biased. Static current 30 uA (10 + 5 in the diodes, 10 steered, 5 buffer).} -400 -800 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=UP}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=DN}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=NBCP}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=PDN}
C {devices/opin.sym} -300 -400 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -300 -370 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 -340 0 0 {name=p7 lab=VSS}
T {Bias: PMOS diode leg (10 uA from NBCP), NMOS diode leg (5 uA)} 0 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=pa1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MP1: always-on replica of the enable MP7 (2/0.15, about 10 mV at 10 uA), so MP3 sits where MP9 does} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP3 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=pa1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=NBCP}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=NBCP}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {MP3: PMOS diode 4/1 (two fingers of 2/1); L = 1 um for output resistance; W keeps MP9 saturated at OUT = 1.1 V, 1.62 V} 300 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 lab=pb1}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 lab=VDD}
T {MP4: replica of MP7 at half width for half the current (the same drop)} 0 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MP6 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l13 lab=pb1}
C {devices/lab_pin.sym} 280 300 0 0 {name=l14 lab=NBCP}
C {devices/lab_pin.sym} 320 330 0 0 {name=l15 lab=NB}
C {devices/lab_pin.sym} 320 300 0 0 {name=l16 lab=VDD}
T {MP6: one finger of MP3 (2/1): 5 uA into MN1; its V_SD is VDD - V_GS(MN1), MP9's at OUT = V_GS(MN1)} 300 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MN1 L=1 W=1.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l17 lab=NB}
C {devices/lab_pin.sym} 680 300 0 0 {name=l18 lab=NB}
C {devices/lab_pin.sym} 720 330 0 0 {name=l19 lab=nc1}
C {devices/lab_pin.sym} 720 300 0 0 {name=l20 lab=VSS}
T {MN1: NMOS diode 1.52/1 at 5 uA: MN4 (2 x 1.5/1) copies it 1.3% low, which centres |I_UP - I_DN| / I_CP over OUT = 0.45 to 1.1 V (I_DN rises and I_UP falls with OUT); 4.6% worst (ff_hot, cp bench i_mismatch_max_pct)} 700 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l21 lab=nc1}
C {devices/lab_pin.sym} 980 300 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l24 lab=VSS}
T {MN3: replica of the enable MN6 at half width} 1000 360 0 0 0.2 0.2 {}
T {UP source and DN sink, always on} 0 550 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MP7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -20 700 0 0 {name=l26 lab=PDN}
C {devices/lab_pin.sym} 20 730 0 0 {name=l27 lab=pe}
C {devices/lab_pin.sym} 20 700 0 0 {name=l28 lab=VDD}
T {MP7: enable, off while PDN is high} 0 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MP9 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 0 {name=l29 lab=pe}
C {devices/lab_pin.sym} 280 700 0 0 {name=l30 lab=NBCP}
C {devices/lab_pin.sym} 320 730 0 0 {name=l31 lab=pu}
C {devices/lab_pin.sym} 320 700 0 0 {name=l32 lab=VDD}
T {MP9: UP source 4/1 = MP3 (1:1, 10 uA); its drain pu is steered to OUT or VD and stays at V(OUT)} 300 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=MN4 L=1 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 0 {name=l33 lab=nu}
C {devices/lab_pin.sym} 680 700 0 0 {name=l34 lab=NB}
C {devices/lab_pin.sym} 720 730 0 0 {name=l35 lab=ne}
C {devices/lab_pin.sym} 720 700 0 0 {name=l36 lab=VSS}
T {MN4: DN sink, two units of MN1 (3/1 as two fingers of 1.5/1), 10 uA; its drain nu stays at V(OUT)} 700 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l37 lab=ne}
C {devices/lab_pin.sym} 980 700 0 0 {name=l38 lab=PDNB}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l40 lab=VSS}
T {MN6: enable, off while PDN is high} 1000 760 0 0 0.2 0.2 {}
T {Steering gates: one transmission gate to OUT, one to VD, for each of the source and the sink} 0 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=MN20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l41 lab=pu}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l42 lab=UPD}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l43 lab=OUT}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1100 0 0 {name=MP20 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l45 lab=pu}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l46 lab=UPB}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l47 lab=OUT}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l48 lab=VDD}
T {MN20, MP20: UP to OUT while UP is high. Low-threshold devices (N 0.42/0.15, P 0.42/0.35, the P bin's shortest L) so that a gate conducts 10 uA at any OUT from 0.45 to 1.1 V at 1.62 V ss_cold, where a standard P (|V_T| near 1 V) and N both starve; the smallest sizes, since wider gates inject more channel charge (q_net grew from 0.3 to 1 to 2 fC as the gates went from 0.42 to 1 to 2 um)} 0 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1100 0 0 {name=MN21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l49 lab=pu}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l50 lab=UPB}
C {devices/lab_pin.sym} 520 1130 0 0 {name=l51 lab=VD}
C {devices/lab_pin.sym} 520 1100 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1100 0 0 {name=MP21 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1070 0 0 {name=l53 lab=pu}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l54 lab=UPD}
C {devices/lab_pin.sym} 720 1130 0 0 {name=l55 lab=VD}
C {devices/lab_pin.sym} 720 1100 0 0 {name=l56 lab=VDD}
T {MN21, MP21: UP to VD while UP is low (the same sizes, opposite phases, so the gate kicks on pu cancel)} 500 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=MN22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l57 lab=OUT}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l58 lab=DND}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l59 lab=nu}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1300 0 0 {name=MP22 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l61 lab=OUT}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l62 lab=DNB}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l63 lab=nu}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l64 lab=VDD}
T {MN22, MP22: DN from OUT while DN is high (the same gates as UP's)} 0 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1300 0 0 {name=MN23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l65 lab=VD}
C {devices/lab_pin.sym} 480 1300 0 0 {name=l66 lab=DNB}
C {devices/lab_pin.sym} 520 1330 0 0 {name=l67 lab=nu}
C {devices/lab_pin.sym} 520 1300 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1300 0 0 {name=MP23 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l69 lab=VD}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l70 lab=DND}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l71 lab=nu}
C {devices/lab_pin.sym} 720 1300 0 0 {name=l72 lab=VDD}
T {MN23, MP23: DN from VD while DN is low} 500 1390 0 0 0.2 0.2 {}
T {Gate drivers: UP and DN paths alike, each gives a complementary pair that crosses at one instant} 0 1550 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=MP30 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l74 lab=UP}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l75 lab=UPB}
C {devices/lab_pin.sym} 20 1700 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1700 0 0 {name=MP31 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1670 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l78 lab=PDNB}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l79 lab=UPB}
C {devices/lab_pin.sym} 220 1700 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1700 0 0 {name=MN30 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1670 0 0 {name=l81 lab=UPB}
C {devices/lab_pin.sym} 380 1700 0 0 {name=l82 lab=UP}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l83 lab=un1}
C {devices/lab_pin.sym} 420 1700 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1700 0 0 {name=MN31 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1670 0 0 {name=l85 lab=un1}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l86 lab=PDNB}
C {devices/lab_pin.sym} 620 1730 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 620 1700 0 0 {name=l88 lab=VSS}
T {MP30, MP31, MN30, MN31: UPB = NAND(UP, PDNB); sized with the transmission gate MN32-MP32 so that UPB and UPD cross together} 0 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1700 0 0 {name=MN32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1670 0 0 {name=l89 lab=UP}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l90 lab=PDNB}
C {devices/lab_pin.sym} 820 1730 0 0 {name=l91 lab=UPD}
C {devices/lab_pin.sym} 820 1700 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1700 0 0 {name=MP32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1670 0 0 {name=l93 lab=UP}
C {devices/lab_pin.sym} 980 1700 0 0 {name=l94 lab=PDN}
C {devices/lab_pin.sym} 1020 1730 0 0 {name=l95 lab=UPD}
C {devices/lab_pin.sym} 1020 1700 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1700 0 0 {name=MN33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1670 0 0 {name=l97 lab=UPD}
C {devices/lab_pin.sym} 1180 1700 0 0 {name=l98 lab=PDN}
C {devices/lab_pin.sym} 1220 1730 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1220 1700 0 0 {name=l100 lab=VSS}
T {MN32, MP32: UPD = UP through a transmission gate (on unless PDN): its RC delay equals the NAND's; MN33 holds UPD low in power-down} 800 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=MP34 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l102 lab=DN}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l103 lab=DNB}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1900 0 0 {name=MP35 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1870 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 180 1900 0 0 {name=l106 lab=PDNB}
C {devices/lab_pin.sym} 220 1930 0 0 {name=l107 lab=DNB}
C {devices/lab_pin.sym} 220 1900 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1900 0 0 {name=MN34 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1870 0 0 {name=l109 lab=DNB}
C {devices/lab_pin.sym} 380 1900 0 0 {name=l110 lab=DN}
C {devices/lab_pin.sym} 420 1930 0 0 {name=l111 lab=dn1}
C {devices/lab_pin.sym} 420 1900 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1900 0 0 {name=MN35 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1870 0 0 {name=l113 lab=dn1}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l114 lab=PDNB}
C {devices/lab_pin.sym} 620 1930 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 620 1900 0 0 {name=l116 lab=VSS}
T {MP34, MP35, MN34, MN35: DNB = NAND(DN, PDNB), as UP's} 0 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1900 0 0 {name=MN36 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1870 0 0 {name=l117 lab=DN}
C {devices/lab_pin.sym} 780 1900 0 0 {name=l118 lab=PDNB}
C {devices/lab_pin.sym} 820 1930 0 0 {name=l119 lab=DND}
C {devices/lab_pin.sym} 820 1900 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1900 0 0 {name=MP36 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1870 0 0 {name=l121 lab=DN}
C {devices/lab_pin.sym} 980 1900 0 0 {name=l122 lab=PDN}
C {devices/lab_pin.sym} 1020 1930 0 0 {name=l123 lab=DND}
C {devices/lab_pin.sym} 1020 1900 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1900 0 0 {name=MN37 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1870 0 0 {name=l125 lab=DND}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l126 lab=PDN}
C {devices/lab_pin.sym} 1220 1930 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1220 1900 0 0 {name=l128 lab=VSS}
T {MN36, MP36, MN37: DND, as UP's} 800 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1700 0 0 {name=MP12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1670 0 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 1380 1700 0 0 {name=l130 lab=PDN}
C {devices/lab_pin.sym} 1420 1730 0 0 {name=l131 lab=PDNB}
C {devices/lab_pin.sym} 1420 1700 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1700 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1670 0 0 {name=l133 lab=PDNB}
C {devices/lab_pin.sym} 1580 1700 0 0 {name=l134 lab=PDN}
C {devices/lab_pin.sym} 1620 1730 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1620 1700 0 0 {name=l136 lab=VSS}
T {MP12, MN9: PDN inverter (static)} 1400 1760 0 0 0.2 0.2 {}
T {Unity-gain buffer: holds VD at V(OUT)} 0 2150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2300 0 0 {name=MN40 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l137 lab=oa}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l138 lab=OUT}
C {devices/lab_pin.sym} 20 2330 0 0 {name=l139 lab=ot}
C {devices/lab_pin.sym} 20 2300 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2300 0 0 {name=MN41 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 2270 0 0 {name=l141 lab=VD}
C {devices/lab_pin.sym} 180 2300 0 0 {name=l142 lab=VD}
C {devices/lab_pin.sym} 220 2330 0 0 {name=l143 lab=ot}
C {devices/lab_pin.sym} 220 2300 0 0 {name=l144 lab=VSS}
T {MN40, MN41: low-threshold NMOS pair, 4/1: low V_GS (0.42 V ff_hot, 0.65 V ss_cold) keeps the tail MN42 saturated at the 0.5 V lock voltage of ff_hot and the pair saturated at 1.0 V, 1.62 V; MN41's gate is the output (unity gain). VD stays within 30 mV of OUT at every corner} 0 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2300 0 0 {name=MP40 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 2270 0 0 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 480 2300 0 0 {name=l146 lab=oa}
C {devices/lab_pin.sym} 520 2330 0 0 {name=l147 lab=oa}
C {devices/lab_pin.sym} 520 2300 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2300 0 0 {name=MP41 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2270 0 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 680 2300 0 0 {name=l150 lab=oa}
C {devices/lab_pin.sym} 720 2330 0 0 {name=l151 lab=VD}
C {devices/lab_pin.sym} 720 2300 0 0 {name=l152 lab=VDD}
T {MP40, MP41: low-threshold PMOS mirror, 4/1: a standard PMOS diode needs 1.2 V of V_SG at ss_cold and left the pair in triode; its pole sits well above the crossover} 500 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2300 0 0 {name=MN42 L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2270 0 0 {name=l153 lab=ot}
C {devices/lab_pin.sym} 880 2300 0 0 {name=l154 lab=NB}
C {devices/lab_pin.sym} 920 2330 0 0 {name=l155 lab=ote}
C {devices/lab_pin.sym} 920 2300 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2300 0 0 {name=MN43 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2270 0 0 {name=l157 lab=ote}
C {devices/lab_pin.sym} 1080 2300 0 0 {name=l158 lab=PDNB}
C {devices/lab_pin.sym} 1120 2330 0 0 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1120 2300 0 0 {name=l160 lab=VSS}
T {MN42: tail, one unit of MN1 (5 uA); MN43 stops it in power-down} 900 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2300 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2270 0 0 {name=l161 lab=VD}
C {devices/lab_pin.sym} 1400 2330 0 0 {name=l162 lab=VSS}
T {C1: MIM 10 x 10 um (0.2 pF) on VD: the loop's dominant pole (crossover 17 to 27 MHz, phase margin 85 to 89 deg at tt, ss_cold, ff_hot, cp bench buf_pm_deg) and a reservoir for the steering edges (a 10 uA one-sided 50 ps overlap moves VD by 2.5 mV)} 1440 2300 0 0 0.2 0.2 {}
T {Estimated wire loads} 0 2550 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 2700 0 0 {name=Cw_out value=5f m=1}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l163 lab=OUT}
C {devices/lab_pin.sym} 0 2730 0 0 {name=l164 lab=VSS}
C {devices/capa.sym} 200 2700 0 0 {name=Cw_nbcp value=3f m=1}
C {devices/lab_pin.sym} 200 2670 0 0 {name=l165 lab=NBCP}
C {devices/lab_pin.sym} 200 2730 0 0 {name=l166 lab=VDD}
C {devices/capa.sym} 400 2700 0 0 {name=Cw_nb value=2f m=1}
C {devices/lab_pin.sym} 400 2670 0 0 {name=l167 lab=NB}
C {devices/lab_pin.sym} 400 2730 0 0 {name=l168 lab=VSS}
C {devices/capa.sym} 600 2700 0 0 {name=Cw_vd value=3f m=1}
C {devices/lab_pin.sym} 600 2670 0 0 {name=l169 lab=VD}
C {devices/lab_pin.sym} 600 2730 0 0 {name=l170 lab=VSS}
C {devices/capa.sym} 800 2700 0 0 {name=Cw_upb value=1f m=1}
C {devices/lab_pin.sym} 800 2670 0 0 {name=l171 lab=UPB}
C {devices/lab_pin.sym} 800 2730 0 0 {name=l172 lab=VSS}
C {devices/capa.sym} 1000 2700 0 0 {name=Cw_upd value=1f m=1}
C {devices/lab_pin.sym} 1000 2670 0 0 {name=l173 lab=UPD}
C {devices/lab_pin.sym} 1000 2730 0 0 {name=l174 lab=VSS}
C {devices/capa.sym} 1200 2700 0 0 {name=Cw_dnb value=1f m=1}
C {devices/lab_pin.sym} 1200 2670 0 0 {name=l175 lab=DNB}
C {devices/lab_pin.sym} 1200 2730 0 0 {name=l176 lab=VSS}
C {devices/capa.sym} 1400 2700 0 0 {name=Cw_dnd value=1f m=1}
C {devices/lab_pin.sym} 1400 2670 0 0 {name=l177 lab=DND}
C {devices/lab_pin.sym} 1400 2730 0 0 {name=l178 lab=VSS}
T {OUT runs to the filter and the v2i (5 fF); NBCP and NB run along the mirrors (3 and 2 fF); VD links the four steering gates and the buffer (3 fF); the gate lines are local (1 fF)} 0 2760 0 0 0.2 0.2 {}
