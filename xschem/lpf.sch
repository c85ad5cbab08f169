v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: loop filter, R_P in series with C_P from VCTRL to VSS, C2 from VCTRL to VSS.
Zero f_z = 1 / (2 pi R_P C_P) = 0.60 MHz, pole f_p = f_z (1 + C_P / C2) = 6.6 MHz, b = 11 (architecture, Loop).
MIM units are 30 x 29.7 um (the kit's largest side is 30 um): 1.80 pF each; 22 units, 19,600 um2 of MIM in all.
Bottom plates (c1, metal 3) to VSS, so their substrate capacitance hangs on the quiet rail.} -400 -500 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VCTRL}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1.41 L=31 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VCTRL}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=nz}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {R1 = R_P: res_high_po 1.41 x 31 um, 7.4 kohm at tt (heads included); the same material as R_vi, so w_c = I_CP K_VCO R_P / (2 pi N) keeps its resistor corner to first order} 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=29.7 MF=20 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l4 lab=nz}
C {devices/lab_pin.sym} 0 230 0 0 {name=l5 lab=VSS}
T {C1 = C_P: 20 units of 1.80 pF = 36.0 pF} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=29.7 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 0 {name=l6 lab=VCTRL}
C {devices/lab_pin.sym} 400 230 0 0 {name=l7 lab=VSS}
T {C2: 2 units = 3.60 pF = C_P / 10} 440 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 200 0 0 {name=Cw_nz value=5f m=1}
C {devices/lab_pin.sym} 700 170 0 0 {name=l8 lab=nz}
C {devices/lab_pin.sym} 700 230 0 0 {name=l9 lab=VSS}
T {Cw_nz: estimated wire from R_P's end across the C_P array (5 fF)} 740 200 0 0 0.2 0.2 {}
