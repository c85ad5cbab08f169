v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_stage: one current-starved inverter of the citclk ring (hand-written).
MP1 and MN1 copy the v2i's leg current (x1.0) from PB and NB and starve the inverter MP2/MN2;
the stage delay is C_out x VDD/2 over that current. SETLO (high) and SETHIB (low) preset OUT in
power-down, so the ring restarts from a known pattern with a single edge; every stage carries both
preset devices, unused ones tied off, so the five tiles load alike.} -600 -460 0 0 0.25 0.25 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -600 -270 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -600 -240 0 0 {name=p3 lab=PB}
C {devices/ipin.sym} -600 -210 0 0 {name=p4 lab=NB}
C {devices/ipin.sym} -600 -180 0 0 {name=p5 lab=SETLO}
C {devices/ipin.sym} -600 -150 0 0 {name=p6 lab=SETHIB}
C {devices/iopin.sym} -600 -120 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -600 -90 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MP1 L=0.5 W=25 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=PB}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=P}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {MP1 lvt W 25 (5 x 5) L 0.5: PMOS starver, 1.0 x the v2i diode M3 (25/25, same finger), so the ring
carries the v2i leg's current; wide so that, fully on, it leaves the ring above 700 MHz at ss_cold (extracted).} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l5 lab=P}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 lab=OUT}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l8 lab=VDD}
T {MP2 W 3 L 0.15: switching PMOS, 2 x MN2 for a mid-rail threshold; its gate and drain set
most of C_out (about 9 fF a node), which with the starver current sets f per uA.} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l9 lab=OUT}
C {devices/lab_pin.sym} -20 60 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} 20 90 0 0 {name=l11 lab=N}
C {devices/lab_pin.sym} 20 60 0 0 {name=l12 lab=VSS}
T {MN2 W 1.5 L 0.15: switching NMOS.} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=0.5 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l13 lab=N}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=NB}
C {devices/lab_pin.sym} 20 230 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l16 lab=VSS}
T {MN1 W 10 (5 x 2) L 0.5: NMOS starver, 2.5 x the NB diode M5 (2 x 2, the same 2 um finger, so the
mirror ratio does not ride on a width effect), the same current as MP1.} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l17 lab=OUT}
C {devices/lab_pin.sym} 380 60 0 0 {name=l18 lab=SETLO}
C {devices/lab_pin.sym} 420 90 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 60 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l22 lab=SETHIB}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l23 lab=OUT}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l24 lab=VDD}
T {MN3, MP3 minimum W 0.42: power-down presets; they fight nothing, as both starvers are off then,
and add under 1 fF to OUT.} 460 -10 0 0 0.2 0.2 {}
T {No estimated wire loads: the VCO core is drawn (layout/vco_core.tcl), and its extraction brings the real ones.} -600 -700 0 0 0.2 0.2 {}
