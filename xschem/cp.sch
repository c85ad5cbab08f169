v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: current-steering charge pump, I_CP = 10 uA.
The UP source MP9 and the DN sink MN4 conduct all the time; a source-coupled pair steers each current either into OUT or into a
dummy node VD that the unity-gain buffer (MN40-MN43, MP40-MP41) holds at V(OUT): a low-threshold PMOS pair (MP20, MP21) for the
source, an NMOS pair (MN22, MN23) for the sink. Each pair is driven make-before-break by a cross-coupled NAND latch, so its common
node (pu, nu) never floats and sits at the same voltage in both states (design review DR-4): the charge into OUT per pulse is I_CP
times the pulse, the same for UP and DN. While both pulses are off, UP's 10 uA flows through VD into the DN sink, so the buffer
carries only their difference. Bias: NBCP (ibias sinks 10 uA) feeds the PMOS diode MP3; MP9 copies it 1:1; MP6 (half of MP3)
feeds 5 uA into the NMOS diode MN1, which MN4 (two units of MN1) copies 2:1 to 10 uA, and MN42 (one unit) to the buffer's 5 uA.
UPB = NAND(UP, PDNB) and UPD = UP through a transmission gate of equal delay (DN likewise); the two latches are the same circuit
on the same inputs, and UP's adds one inverter to each output for its PMOS pair.
PDN high: the NANDs hold UPB and DNB high, MN33 and MN37 hold UPD and DND low, so both latches turn their OUT side off and their
VD side on; MP7 and MN6 stop the source and the sink and MN43 the buffer; the diodes MP3 and MN1 stay biased.
Static current 30 uA (10 + 5 in the diodes, 10 steered, 5 buffer).} -400 -800 0 0 0.25 0.25 {}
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
T {MN1: NMOS diode 1.52/1 at 5 uA: MN4 (2 x 1.5/1) copies it 1.3% low, which centres |I_UP - I_DN| / I_CP over OUT = 0.45 to 1.1 V (I_DN rises and I_UP falls with OUT); 4.0% worst (ff_hot; 3.4% tt, 2.7% ss_cold; cp bench i_mismatch_max_pct, schematic)} 700 360 0 0 0.2 0.2 {}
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
T {Steering pairs: PMOS pair for the source, NMOS pair for the sink, each to OUT or to VD} 0 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1100 0 0 {name=MP20 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l45 lab=pu}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l46 lab=UPO}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l47 lab=OUT}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l48 lab=VDD}
T {MP20: UP to OUT while UPO is low. Low-threshold PMOS 0.42/0.35 (the smallest pfet_01v8_lvt): its common node pu sits at
max(V(OUT) + 50 mV, V_SG at 10 uA), 1.0 to 1.25 V, and MP9 keeps 0.45 V at 1.62 V. A pair whose two sides share the source node
hands the current over smoothly; the former transmission gates (N and P in each gate) left pu floating while both gates crossed
mid-rail, and the UP charge fell 12 to 26% short of I_UP t_rst against DN's 1 to 11% (q_net -0.75 to +0.60 fC at OUT = 0.55 to
1.05 V over tt, ss_cold and ff_hot, schematic); with the pairs and latches q_net is -0.04 to +0.17 fC there (cp bench q_net_fc, schematic)} 0 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1100 0 0 {name=MP21 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1070 0 0 {name=l53 lab=pu}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l54 lab=UPV}
C {devices/lab_pin.sym} 720 1130 0 0 {name=l55 lab=VD}
C {devices/lab_pin.sym} 720 1100 0 0 {name=l56 lab=VDD}
T {MP21: UP to VD while UPV is low; the same size as MP20, so pu does not move between the states} 500 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=MN22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l57 lab=OUT}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l58 lab=DNO}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l59 lab=nu}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l60 lab=VSS}
T {MN22: DN from OUT while DNO is high; low-threshold NMOS 0.42/0.15 (the smallest); nu sits at
min(V(OUT) - 50 mV, VDD - V_GS at 10 uA), so MN4 keeps 0.4 V at OUT = 0.45 V} 0 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1300 0 0 {name=MN23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l65 lab=VD}
C {devices/lab_pin.sym} 480 1300 0 0 {name=l66 lab=DNV}
C {devices/lab_pin.sym} 520 1330 0 0 {name=l67 lab=nu}
C {devices/lab_pin.sym} 520 1300 0 0 {name=l68 lab=VSS}
T {MN23: DN from VD while DNV is high; the same size as MN22} 500 1390 0 0 0.2 0.2 {}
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
T {MN40, MN41: low-threshold NMOS pair, 4/1: low V_GS (0.42 V ff_hot, 0.65 V ss_cold) keeps the tail MN42 near saturation down to OUT = 0.55 V (loop gain at least 19 dB over OUT = 0.55 to 1.05 V at tt, ss_cold and ff_hot, cp bench buf_dc_gain_db, schematic) and the pair saturated at 1.05 V, 1.62 V; MN41's gate is the output (unity gain). VD sits 20 mV above OUT at OUT = 0.55 V, tt: an offset that the switch pairs see while both sides conduct} 0 2360 0 0 0.2 0.2 {}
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
T {C1: MIM 10 x 10 um (0.2 pF) on VD: the loop's dominant pole (crossover 10 to 31 MHz and phase margin at least 83 deg over OUT = 0.55 to 1.05 V at tt, ss_cold, ff_hot, cp bench buf_ugf_hz and buf_pm_deg, schematic) and a reservoir for the steering edges (a 10 uA one-sided 50 ps overlap moves VD by 2.5 mV)} 1440 2300 0 0 0.2 0.2 {}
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
T {OUT runs to the filter and the v2i (5 fF); NBCP and NB run along the mirrors (3 and 2 fF); VD links the two VD-side switches and the buffer (3 fF); the gate lines and the latches' nodes are local (1 fF)} 0 2760 0 0 0.2 0.2 {}
T {Make-before-break latches: the same cross-coupled NAND latch for UP and DN} 1800 1550 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1700 0 0 {name=MP50 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1670 0 0 {name=l301 lab=VDD}
C {devices/lab_pin.sym} 1780 1700 0 0 {name=l302 lab=UPB}
C {devices/lab_pin.sym} 1820 1730 0 0 {name=l303 lab=upx}
C {devices/lab_pin.sym} 1820 1700 0 0 {name=l304 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1700 0 0 {name=MP51 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1670 0 0 {name=l305 lab=VDD}
C {devices/lab_pin.sym} 1980 1700 0 0 {name=l306 lab=upy}
C {devices/lab_pin.sym} 2020 1730 0 0 {name=l307 lab=upx}
C {devices/lab_pin.sym} 2020 1700 0 0 {name=l308 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1700 0 0 {name=MN50 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1670 0 0 {name=l309 lab=upx}
C {devices/lab_pin.sym} 2180 1700 0 0 {name=l310 lab=UPB}
C {devices/lab_pin.sym} 2220 1730 0 0 {name=l311 lab=ux1}
C {devices/lab_pin.sym} 2220 1700 0 0 {name=l312 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1700 0 0 {name=MN51 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1670 0 0 {name=l313 lab=ux1}
C {devices/lab_pin.sym} 2380 1700 0 0 {name=l314 lab=upy}
C {devices/lab_pin.sym} 2420 1730 0 0 {name=l315 lab=VSS}
C {devices/lab_pin.sym} 2420 1700 0 0 {name=l316 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1700 0 0 {name=MP52 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1670 0 0 {name=l317 lab=VDD}
C {devices/lab_pin.sym} 2580 1700 0 0 {name=l318 lab=UPD}
C {devices/lab_pin.sym} 2620 1730 0 0 {name=l319 lab=upy}
C {devices/lab_pin.sym} 2620 1700 0 0 {name=l320 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1700 0 0 {name=MP53 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1670 0 0 {name=l321 lab=VDD}
C {devices/lab_pin.sym} 2780 1700 0 0 {name=l322 lab=upx}
C {devices/lab_pin.sym} 2820 1730 0 0 {name=l323 lab=upy}
C {devices/lab_pin.sym} 2820 1700 0 0 {name=l324 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1700 0 0 {name=MN52 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1670 0 0 {name=l325 lab=upy}
C {devices/lab_pin.sym} 2980 1700 0 0 {name=l326 lab=UPD}
C {devices/lab_pin.sym} 3020 1730 0 0 {name=l327 lab=uy1}
C {devices/lab_pin.sym} 3020 1700 0 0 {name=l328 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1700 0 0 {name=MN53 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1670 0 0 {name=l329 lab=uy1}
C {devices/lab_pin.sym} 3180 1700 0 0 {name=l330 lab=upx}
C {devices/lab_pin.sym} 3220 1730 0 0 {name=l331 lab=VSS}
C {devices/lab_pin.sym} 3220 1700 0 0 {name=l332 lab=VSS}
T {MP50-MP53, MN50-MN53: UP's latch, upx = NAND(UPB, upy), upy = NAND(UPD, upx): upx and upy are never low together, so
after the inverters UPO and UPV are never high together and one of MP20, MP21 always conducts. UP rising: UPB falls, upx rises
(MP20 on), then upy falls (MP21 off); UP falling: UPD falls, upy rises (MP21 on), then upx falls (MP20 off). Gates of 0.84/0.15,
N and P alike, as DN's latch} 1800 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1700 0 0 {name=MP54 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1670 0 0 {name=l333 lab=VDD}
C {devices/lab_pin.sym} 3380 1700 0 0 {name=l334 lab=upx}
C {devices/lab_pin.sym} 3420 1730 0 0 {name=l335 lab=UPO}
C {devices/lab_pin.sym} 3420 1700 0 0 {name=l336 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1700 0 0 {name=MN54 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1670 0 0 {name=l337 lab=UPO}
C {devices/lab_pin.sym} 3580 1700 0 0 {name=l338 lab=upx}
C {devices/lab_pin.sym} 3620 1730 0 0 {name=l339 lab=VSS}
C {devices/lab_pin.sym} 3620 1700 0 0 {name=l340 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 1700 0 0 {name=MP55 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 1670 0 0 {name=l341 lab=VDD}
C {devices/lab_pin.sym} 3780 1700 0 0 {name=l342 lab=upy}
C {devices/lab_pin.sym} 3820 1730 0 0 {name=l343 lab=UPV}
C {devices/lab_pin.sym} 3820 1700 0 0 {name=l344 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1700 0 0 {name=MN55 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1670 0 0 {name=l345 lab=UPV}
C {devices/lab_pin.sym} 3980 1700 0 0 {name=l346 lab=upy}
C {devices/lab_pin.sym} 4020 1730 0 0 {name=l347 lab=VSS}
C {devices/lab_pin.sym} 4020 1700 0 0 {name=l348 lab=VSS}
T {MP54-MN55: UPO = NOT upx, UPV = NOT upy for the PMOS pair; 0.84/0.42 (switching near VDD/2). The extra stage delays both
of UP's hand-overs alike, so it leaves the charge unchanged (q_net moved under 0.02 fC with 0.84/0.84 or 1.26/0.42 here)} 3400 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1950 0 0 {name=MP56 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1920 0 0 {name=l349 lab=VDD}
C {devices/lab_pin.sym} 1780 1950 0 0 {name=l350 lab=DNB}
C {devices/lab_pin.sym} 1820 1980 0 0 {name=l351 lab=DNO}
C {devices/lab_pin.sym} 1820 1950 0 0 {name=l352 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1950 0 0 {name=MP57 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1920 0 0 {name=l353 lab=VDD}
C {devices/lab_pin.sym} 1980 1950 0 0 {name=l354 lab=DNV}
C {devices/lab_pin.sym} 2020 1980 0 0 {name=l355 lab=DNO}
C {devices/lab_pin.sym} 2020 1950 0 0 {name=l356 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1950 0 0 {name=MN56 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1920 0 0 {name=l357 lab=DNO}
C {devices/lab_pin.sym} 2180 1950 0 0 {name=l358 lab=DNB}
C {devices/lab_pin.sym} 2220 1980 0 0 {name=l359 lab=dx1}
C {devices/lab_pin.sym} 2220 1950 0 0 {name=l360 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1950 0 0 {name=MN57 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1920 0 0 {name=l361 lab=dx1}
C {devices/lab_pin.sym} 2380 1950 0 0 {name=l362 lab=DNV}
C {devices/lab_pin.sym} 2420 1980 0 0 {name=l363 lab=VSS}
C {devices/lab_pin.sym} 2420 1950 0 0 {name=l364 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1950 0 0 {name=MP58 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1920 0 0 {name=l365 lab=VDD}
C {devices/lab_pin.sym} 2580 1950 0 0 {name=l366 lab=DND}
C {devices/lab_pin.sym} 2620 1980 0 0 {name=l367 lab=DNV}
C {devices/lab_pin.sym} 2620 1950 0 0 {name=l368 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1950 0 0 {name=MP59 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1920 0 0 {name=l369 lab=VDD}
C {devices/lab_pin.sym} 2780 1950 0 0 {name=l370 lab=DNO}
C {devices/lab_pin.sym} 2820 1980 0 0 {name=l371 lab=DNV}
C {devices/lab_pin.sym} 2820 1950 0 0 {name=l372 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1950 0 0 {name=MN58 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1920 0 0 {name=l373 lab=DNV}
C {devices/lab_pin.sym} 2980 1950 0 0 {name=l374 lab=DND}
C {devices/lab_pin.sym} 3020 1980 0 0 {name=l375 lab=dy1}
C {devices/lab_pin.sym} 3020 1950 0 0 {name=l376 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1950 0 0 {name=MN59 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1920 0 0 {name=l377 lab=dy1}
C {devices/lab_pin.sym} 3180 1950 0 0 {name=l378 lab=DNO}
C {devices/lab_pin.sym} 3220 1980 0 0 {name=l379 lab=VSS}
C {devices/lab_pin.sym} 3220 1950 0 0 {name=l380 lab=VSS}
T {MP56-MP59, MN56-MN59: DN's latch, DNO = NAND(DNB, DNV), DNV = NAND(DND, DNO), the same devices on the same kind of inputs
as UP's: DNO and DNV are never low together, so one of MN22, MN23 always conducts. Each side's charge window is then the
pulse plus the NAND's delay minus the transmission gate's, for UP and DN alike} 1800 2010 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 2700 0 0 {name=Cw_upo value=1f m=1}
C {devices/lab_pin.sym} 1600 2670 0 0 {name=l381 lab=UPO}
C {devices/lab_pin.sym} 1600 2730 0 0 {name=l382 lab=VSS}
C {devices/capa.sym} 1800 2700 0 0 {name=Cw_upv value=1f m=1}
C {devices/lab_pin.sym} 1800 2670 0 0 {name=l383 lab=UPV}
C {devices/lab_pin.sym} 1800 2730 0 0 {name=l384 lab=VSS}
C {devices/capa.sym} 2000 2700 0 0 {name=Cw_dno value=1f m=1}
C {devices/lab_pin.sym} 2000 2670 0 0 {name=l385 lab=DNO}
C {devices/lab_pin.sym} 2000 2730 0 0 {name=l386 lab=VSS}
C {devices/capa.sym} 2200 2700 0 0 {name=Cw_dnv value=1f m=1}
C {devices/lab_pin.sym} 2200 2670 0 0 {name=l387 lab=DNV}
C {devices/lab_pin.sym} 2200 2730 0 0 {name=l388 lab=VSS}
C {devices/capa.sym} 2400 2700 0 0 {name=Cw_upx value=1f m=1}
C {devices/lab_pin.sym} 2400 2670 0 0 {name=l389 lab=upx}
C {devices/lab_pin.sym} 2400 2730 0 0 {name=l390 lab=VSS}
C {devices/capa.sym} 2600 2700 0 0 {name=Cw_upy value=1f m=1}
C {devices/lab_pin.sym} 2600 2670 0 0 {name=l391 lab=upy}
C {devices/lab_pin.sym} 2600 2730 0 0 {name=l392 lab=VSS}
