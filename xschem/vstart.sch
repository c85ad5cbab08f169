v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vstart: precharges VCTRL, while PRE is high, to the voltage at which the v2i stage carries its lock current.
A diode-connected replica of the v2i leg, two copies in parallel of its NMOS, res_high_po body and foot switch (held on),
takes ISTART; its gate-drain voltage is V_GS + I R_vi at half of ISTART a copy, the v2i's VCTRL where it carries that current. A full transmission gate
(local PREB inverter) ties it to VCTRL; PRE low opens the gate and cuts ISTART, so vstart draws nothing when locked.
ISTART is 32.5 uA (ibias); the v2i NMOS carries about 15 uA at the 400 MHz lock point at tt and more at ss_cold,
so the replica is two copies at 16 uA each, centring the start error between the corners. The filter (40 pF) slews at 0.75 V/us and settles with
(R_vi/2 + 1/gm) C, about 0.15 us: well inside the 5 us that EN is held low (design review DR-3, second review case 1).} -400 -450 0 0 0.25 0.25 {}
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
T {Mr W 20 (4 x 5) L 0.5: the v2i NMOS M1 copied (first copy), so its V_GS at ISTART is the v2i's at the lock current.} 460 40 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=Mr2 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l40 lab=VST}
C {devices/lab_pin.sym} 580 100 0 0 {name=l41 lab=VST}
C {devices/lab_pin.sym} 620 130 0 0 {name=l42 lab=RS2}
C {devices/lab_pin.sym} 620 100 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=Rr2 W=1 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l44 lab=RS2}
C {devices/lab_pin.sym} 600 230 0 0 {name=l45 lab=RF2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=Mf2 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l47 lab=RF2}
C {devices/lab_pin.sym} 580 300 0 0 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 620 330 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 620 300 0 0 {name=l50 lab=VSS}
T {Mr2, Rr2, Mf2: the second copy (a separate instance, so each copy draws its own mismatch).} 660 360 0 0 0.2 0.2 {}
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
