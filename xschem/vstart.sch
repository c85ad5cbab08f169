v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vstart: precharges VCTRL, while PRE is high, to the voltage at which the v2i stage carries its lock current.
A diode-connected replica of the v2i leg at 2/3 scale (its NMOS at 2/3 of the width, 1.5 x its res_high_po body, its foot
switch held on) takes ISTART; its gate-drain voltage is V_GS + I R_vi of the v2i at 1.5 x ISTART = 48.8 uA, the v2i's VCTRL
where it carries that current. A full transmission gate (local PREB inverter) ties it to VCTRL; PRE low opens the gate and
cuts ISTART, so vstart draws nothing when locked. ISTART is 32.5 uA (ibias); the v2i leg carries about 40 uA (tt),
58 uA (ss_cold) and 45 uA (ff_hot) at the 400 MHz lock point of the drawn core, so 48.8 uA centres the start error between
the corners (review R-2). The filter (40 pF) slews at 0.75 V/us and settles with (1.5 R_vi + 1/gm) C, about 0.3 us:
well inside the 5 us that EN is held low (design review DR-3, second review case 1).} -400 -450 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=Mr L=0.5 W=106.67 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l13 lab=VST}
C {devices/lab_pin.sym} 380 100 0 0 {name=l14 lab=VST}
C {devices/lab_pin.sym} 420 130 0 0 {name=l15 lab=RS}
C {devices/lab_pin.sym} 420 100 0 0 {name=l16 lab=VSS}
T {Mr lvt W 106.67 (16 x 6.67) L 0.5: the v2i NMOS M1 at 2/3 of its width, so at ISTART (32.5 uA) it runs at the
current density of the v2i leg at 48.8 uA, and its V_GS is the v2i's there.} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 500 0 0 {name=Rr1 W=1.41 L=3.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 470 0 0 {name=l200 lab=RS}
C {devices/lab_pin.sym} 100 530 0 0 {name=l201 lab=RR1}
C {devices/lab_pin.sym} 80 500 0 0 {name=l202 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=Rr2 W=1.41 L=3.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 470 0 0 {name=l203 lab=RR1}
C {devices/lab_pin.sym} 200 530 0 0 {name=l204 lab=RR2}
C {devices/lab_pin.sym} 180 500 0 0 {name=l205 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 500 0 0 {name=Rr3 W=1.41 L=3.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 470 0 0 {name=l206 lab=RR2}
C {devices/lab_pin.sym} 300 530 0 0 {name=l207 lab=RR3}
C {devices/lab_pin.sym} 280 500 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 500 0 0 {name=Rr4 W=1.41 L=3.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 470 0 0 {name=l209 lab=RR3}
C {devices/lab_pin.sym} 400 530 0 0 {name=l210 lab=RR4}
C {devices/lab_pin.sym} 380 500 0 0 {name=l211 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 500 0 0 {name=Rr5 W=1.41 L=3.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 470 0 0 {name=l212 lab=RR4}
C {devices/lab_pin.sym} 500 530 0 0 {name=l213 lab=RR5}
C {devices/lab_pin.sym} 480 500 0 0 {name=l214 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 500 0 0 {name=Rr6 W=1.41 L=3.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 470 0 0 {name=l215 lab=RR5}
C {devices/lab_pin.sym} 600 530 0 0 {name=l216 lab=RF}
C {devices/lab_pin.sym} 580 500 0 0 {name=l217 lab=VSS}
T {Rr1-Rr6: six of R_vi's unit strips (W 1.41 L 3.0) in series, 1.5 x R_vi, so I R is the v2i's at 1.5 x ISTART
(same body, so the resistor corner moves both alike).} 100 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Mf L=0.15 W=6.67 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l20 lab=RF}
C {devices/lab_pin.sym} 380 300 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 420 330 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 0 {name=l23 lab=VSS}
T {Mf W 6.67 L 0.15: the v2i's power-down foot switch at 2/3 of its width, held on.} 460 290 0 0 0.2 0.2 {}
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
