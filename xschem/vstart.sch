v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vstart: precharges VCTRL, while PRE is high, to the voltage at which the v2i stage carries its lock current.
A diode-connected replica of the v2i leg (same NMOS, same res_high_po body, same foot switch, always on) takes ISTART;
its gate-drain voltage is V_GS + I R_vi at that current, the v2i's VCTRL at the lock point. A full transmission gate
(local PREB inverter) ties it to VCTRL; PRE low opens the gate and cuts ISTART, so vstart draws nothing when locked.
ISTART is 40 uA (ibias), about the v2i's lock current, so the replica is a 1:1 copy and the filter (40 pF) slews
at 1 V/us and settles with R_vi C, about 0.2 us: well inside the 5 us that EN is held low (design review DR-3).} -400 -450 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=Mpi L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=PRE}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=PREB}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mni L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=PREB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=PRE}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
T {Mpi/Mni: local PREB inverter, minimum size; it drives two gates only.} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=Msw L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l9 lab=ISTART}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l10 lab=PREB}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l11 lab=VST}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l12 lab=VDD}
T {Msw W 2: passes ISTART while PRE (under 10 mV drop at 40 uA); off when locked, so ISTART's mirror sits in triode at zero current.} 460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=Mr L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l13 lab=VST}
C {devices/lab_pin.sym} 380 100 0 0 {name=l14 lab=VST}
C {devices/lab_pin.sym} 420 130 0 0 {name=l15 lab=RS}
C {devices/lab_pin.sym} 420 100 0 0 {name=l16 lab=VSS}
T {Mr W 20 (4 x 5) L 0.5: the v2i NMOS M1 copied, so its V_GS at ISTART is the v2i's at the lock current.} 460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=Rr W=1 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l17 lab=RS}
C {devices/lab_pin.sym} 400 230 0 0 {name=l18 lab=RF}
C {devices/lab_pin.sym} 380 200 0 0 {name=l19 lab=VSS}
T {Rr W 1 L 13: R_vi copied (same body, so the resistor corner moves both alike).} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Mf L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l20 lab=RF}
C {devices/lab_pin.sym} 380 300 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 420 330 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 0 {name=l23 lab=VSS}
T {Mf W 10 L 0.15: the v2i's power-down foot switch copied, held on.} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mtn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l24 lab=VST}
C {devices/lab_pin.sym} 780 0 0 0 {name=l25 lab=PRE}
C {devices/lab_pin.sym} 820 30 0 0 {name=l26 lab=VCTRL}
C {devices/lab_pin.sym} 820 0 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=Mtp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l28 lab=VCTRL}
C {devices/lab_pin.sym} 980 0 0 0 {name=l29 lab=PREB}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l30 lab=VST}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l31 lab=VDD}
T {Mtn W 2 / Mtp W 4: full transmission gate. At ss_cold the NMOS has only 0.6 V of V_GS near VCTRL = 1 V, so the PMOS
(1 V of V_SG there) finishes alone; both together stay well under 2 kohm, small beside R_vi.} 800 60 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 -250 0 0 {name=Cw_vst value=2f m=1}
C {devices/lab_pin.sym} 600 -280 0 0 {name=l32 lab=VST}
C {devices/lab_pin.sym} 600 -220 0 0 {name=l33 lab=VSS}
T {Cw_vst: estimated wire load from the replica to the gate.} 640 -250 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -350 0 0 {name=p1 lab=PRE}
C {devices/ipin.sym} -300 -320 0 0 {name=p2 lab=ISTART}
C {devices/iopin.sym} -300 -290 0 0 {name=p3 lab=VCTRL}
C {devices/iopin.sym} -300 -260 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -230 0 0 {name=p5 lab=VSS}
