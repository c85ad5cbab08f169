v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ibias: the one bias reference of citclk. An always-on NMOS diode takes the 10 uA that the bench (or the SoC) drives into IBIAS,
and separate mirror legs give each user its own current, so that no leg loads another (design review DR-3).
NBCP sinks 10 uA (the cp's PMOS diode), IFLOOR sinks 3 uA (the v2i's floor current), ISTART sources 32.5 uA (vstart, only while it precharges VCTRL).
The legs see other V_DS than their diodes (NBCP 0.27 V at ss_cold under the cp's diode stack, IFLOOR up to 1.7 V at ff_hot, M3 0.31 V
at ss_cold under the PMOS diode): NMOS L = 4 um holds every leg within 4.4% (at L = 2 up to 7%; ibias bench, schematic). Ratios are counts of one
unit device (NMOS 1/4, PMOS 2/2; mult, each unit its own device in the layout, in one row a polarity with the diode's units among the legs').} -400 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 1 {name=M0 L=4 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 70 0 0 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} -20 130 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -20 100 0 0 {name=l4 lab=VSS}
T {M0: the diode, ten 1/4 units: V_GS about 0.7 V at 9.3 uA (tt; the pin's 1 Mohm takes the rest), V_DSsat about 0.1 V under the legs' least V_DS} -200 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M1 L=4 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l5 lab=NBCP}
C {devices/lab_pin.sym} 280 100 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 320 130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 100 0 0 {name=l8 lab=VSS}
T {M1: NBCP leg, ten units = 1:1, 10 uA into the cp's PMOS diode} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M2 L=4 W=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l9 lab=IFLOOR}
C {devices/lab_pin.sym} 580 100 0 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 620 130 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 0 {name=l12 lab=VSS}
T {M2: IFLOOR leg, three units = 0.3:1, 3 uA: the ring's floor (f_floor 20-40 MHz, DR-5)} 660 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M3 L=4 W=1 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l13 lab=PST}
C {devices/lab_pin.sym} 880 100 0 0 {name=l14 lab=IBIAS}
C {devices/lab_pin.sym} 920 130 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 100 0 0 {name=l16 lab=VSS}
T {M3: five units, 5 uA into the PMOS diode M4 (half current, to save supply)} 960 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 1 {name=M4 L=2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -130 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l18 lab=PST}
C {devices/lab_pin.sym} 880 -70 0 0 {name=l19 lab=PST}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l20 lab=VDD}
T {M4: PMOS diode, two 2/2 units at 5 uA: W/L 1 keeps V_SDsat about 0.2 V at ss_cold, under the 0.40 V that vstart's input leaves M5 there
(a low-threshold 1/4 unit needed 0.4 V and lost 9% of ISTART)} 700 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M5 L=2 W=2 nf=1 mult=13 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l22 lab=PST}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l23 lab=ISTART}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l24 lab=VDD}
T {M5: ISTART leg, thirteen units = 6.5:1 of M4, 32.5 uA sourced into vstart while it precharges (vstart cuts it when locked):
enough to slew the 40 pF filter to its start voltage and settle within the 5 us that EN is held low; vstart's input sits about 0.45 V above VSTART, so M5's V_SD is 0.40 V at ss_cold once settled (0.68 tt, 1.02 ff_hot)} 1260 -100 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=IBIAS}
C {devices/opin.sym} -300 -270 0 0 {name=p2 lab=NBCP}
C {devices/opin.sym} -300 -240 0 0 {name=p3 lab=ISTART}
C {devices/opin.sym} -300 -210 0 0 {name=p4 lab=IFLOOR}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 -150 0 0 {name=p6 lab=VSS}
