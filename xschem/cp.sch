v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: charge pump, I_CP = 10 uA. NBCP (ibias sinks 10 uA) feeds the PMOS diode MP3; MP9 mirrors it 1:1 as the UP source,
and MP6 mirrors it into the NMOS diode MN1, which MN4 mirrors 1:1 as the DN sink. Sources and sinks are L = 1 um.
The switches sit on the rail side (MP8, MN5), so the sources' drains stay at OUT while off and no charge is shared
onto OUT at turn-on. Each diode leg carries always-on replicas of the enable and switch devices (MP1-MP2, MP4-MP5, MN2-MN3),
so the mirrors see the same drops as the output legs. UPB comes from an inverter, DN reaches its switch through an
always-on transmission gate of about the same delay. PDN high opens both enable devices (MP7, MN6); the mirrors stay biased.
The diodes sit at V_DS = V_GS (0.7-0.9 V), so UP and DN agree best near OUT = 0.75 V; L = 1 um keeps
|I_UP - I_DN| / I_CP under 4% for OUT from 0.45 to 1.1 V at tt, ss_cold and ff_hot (cp bench, i_mismatch_max_pct).} -400 -700 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=UP}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=DN}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=NBCP}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=PDN}
C {devices/opin.sym} -300 -400 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -300 -370 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 -340 0 0 {name=p7 lab=VSS}
T {PMOS diode leg (10 uA from NBCP)} 0 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=pa1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=pa1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=pa2}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {MP1, MP2: always-on replicas of MP7 and MP8 (the same 2/0.15), so MP3 sits as far below VDD as MP9} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP3 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=pa2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=NBCP}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=NBCP}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
T {MP3: PMOS diode, 4/1 (two fingers): small enough that MP9's source node holds little charge (see MP8), wide enough that MP9 stays saturated at OUT = 1.1 V, 1.62 V} 400 60 0 0 0.2 0.2 {}
T {NMOS diode leg (10 uA from MP6)} 0 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 20 430 0 0 {name=l15 lab=pb1}
C {devices/lab_pin.sym} 20 400 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MP5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l17 lab=pb1}
C {devices/lab_pin.sym} 180 400 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 220 430 0 0 {name=l19 lab=pb2}
C {devices/lab_pin.sym} 220 400 0 0 {name=l20 lab=VDD}
T {MP4, MP5: replicas of MP7, MP8} 0 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MP6 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l21 lab=pb2}
C {devices/lab_pin.sym} 380 400 0 0 {name=l22 lab=NBCP}
C {devices/lab_pin.sym} 420 430 0 0 {name=l23 lab=NB}
C {devices/lab_pin.sym} 420 400 0 0 {name=l24 lab=VDD}
T {MP6: 1:1 copy of MP3 (4/1), 10 uA into MN1; its V_SD equals MP9's at OUT = V_GS(MN1), which centres the match} 400 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN1 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l25 lab=NB}
C {devices/lab_pin.sym} 580 400 0 0 {name=l26 lab=NB}
C {devices/lab_pin.sym} 620 430 0 0 {name=l27 lab=nc2}
C {devices/lab_pin.sym} 620 400 0 0 {name=l28 lab=VSS}
T {MN1: NMOS diode, 3/1: keeps MN4 saturated down to OUT = 0.45 V (|I_UP - I_DN| under 4% there at every corner)} 600 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l29 lab=nc2}
C {devices/lab_pin.sym} 780 400 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 820 430 0 0 {name=l31 lab=nc1}
C {devices/lab_pin.sym} 820 400 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l33 lab=nc1}
C {devices/lab_pin.sym} 980 400 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l36 lab=VSS}
T {MN2, MN3: always-on replicas of MN5 and MN6 (1/0.15)} 800 460 0 0 0.2 0.2 {}
T {UP source: enable, switch, source} 0 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l38 lab=PDN}
C {devices/lab_pin.sym} 20 830 0 0 {name=l39 lab=pe}
C {devices/lab_pin.sym} 20 800 0 0 {name=l40 lab=VDD}
T {MP7: enable, off while PDN is high; 2/0.15 drops about 10 mV at 10 uA} 0 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MP8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l41 lab=pe}
C {devices/lab_pin.sym} 180 800 0 0 {name=l42 lab=UPB}
C {devices/lab_pin.sym} 220 830 0 0 {name=l43 lab=ps}
C {devices/lab_pin.sym} 220 800 0 0 {name=l44 lab=VDD}
T {MP8: UP switch on the rail side, 2/0.15. While it is off, MP9's source node sinks about 0.3 V and MP9 passes that charge on to OUT
afterwards (a tail of about 4 fC a pulse at tt); a larger MP9 gives a larger tail} 200 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MP9 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l45 lab=ps}
C {devices/lab_pin.sym} 380 800 0 0 {name=l46 lab=NBCP}
C {devices/lab_pin.sym} 420 830 0 0 {name=l47 lab=OUT}
C {devices/lab_pin.sym} 420 800 0 0 {name=l48 lab=VDD}
T {MP9: UP source, 4/1 = MP3 (1:1, 10 uA); its drain is OUT at all times} 400 920 0 0 0.2 0.2 {}
T {DN sink: sink, switch, enable} 800 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MN4 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l49 lab=OUT}
C {devices/lab_pin.sym} 780 800 0 0 {name=l50 lab=NB}
C {devices/lab_pin.sym} 820 830 0 0 {name=l51 lab=ns}
C {devices/lab_pin.sym} 820 800 0 0 {name=l52 lab=VSS}
T {MN4: DN sink, 3/1 = MN1 (1:1, 10 uA); its drain is OUT at all times} 800 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l53 lab=ns}
C {devices/lab_pin.sym} 980 800 0 0 {name=l54 lab=DNG}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l55 lab=ne}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l56 lab=VSS}
T {MN5: DN switch on the rail side, 1/0.15 (half of MP8's width for about the same resistance)} 1000 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l57 lab=ne}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l58 lab=PDNB}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l60 lab=VSS}
T {MN6: enable, off while PDN is high} 1200 860 0 0 0.2 0.2 {}
T {Switch drivers} 0 1050 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l62 lab=UP}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l63 lab=UPB}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l65 lab=UPB}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l66 lab=UP}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l68 lab=VSS}
T {MP10, MN7: UP inverter, 0.84/0.42, gives UPB for MP8 (about 4 fF)} 0 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l69 lab=DN}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l71 lab=DNG}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MP11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l73 lab=DN}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l75 lab=DNG}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l76 lab=VDD}
T {MN8, MP11: always-on transmission gate, 0.42/0.42: its RC into MN5's gate matches the inverter's delay} 400 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MP12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l78 lab=PDN}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l79 lab=PDNB}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l81 lab=PDNB}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l82 lab=PDN}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l84 lab=VSS}
T {MP12, MN9: PDN inverter for MN6 (static)} 800 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1500 0 0 {name=Cw_out value=5f m=1}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l85 lab=OUT}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l86 lab=VSS}
C {devices/capa.sym} 200 1500 0 0 {name=Cw_nbcp value=3f m=1}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l87 lab=NBCP}
C {devices/lab_pin.sym} 200 1530 0 0 {name=l88 lab=VDD}
C {devices/capa.sym} 400 1500 0 0 {name=Cw_nb value=2f m=1}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l89 lab=NB}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l90 lab=VSS}
C {devices/capa.sym} 600 1500 0 0 {name=Cw_upb value=1f m=1}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l91 lab=UPB}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l92 lab=VSS}
C {devices/capa.sym} 800 1500 0 0 {name=Cw_dng value=1f m=1}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l93 lab=DNG}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l94 lab=VSS}
T {Estimated wire loads: OUT runs to the filter and the v2i (5 fF); the bias gate lines NBCP and NB run along the mirrors (3 and 2 fF);
UPB and DNG are local (1 fF)} 0 1560 0 0 0.2 0.2 {}
