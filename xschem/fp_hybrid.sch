v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fp_hybrid} -160 -260 0 0 0.5 0.5 {}
T {coil pair model, Q = 15 at 60.5 GHz, k = 0.75 assumed for stacked thick-metal coils} -60 60 0 0 0.2 0.2 {}
T {180 pH with the 12 fF and 33 fF caps gives the 3 dB split and the best isolation over cap +-10 %} -60 80 0 0 0.2 0.2 {}
T {12 fF to ground at each coil end} 180 60 0 0 0.2 0.2 {}
T {below the lossless 20 fF, which restores isolation with Q = 15 coils} 180 80 0 0 0.2 0.2 {}
T {33 fF across the pair at each end} 580 60 0 0 0.2 0.2 {}
T {sets the odd-mode impedance for match at 50 ohm} 580 80 0 0 0.2 0.2 {}
C {fp_coil_pair.sym} 0 0 0 0 {name=L1 spiceprefix=X inductance=180p coupling=0.75}
C {lab_pin.sym} -20 -30 0 0 {name=p1 lab=IN}
C {lab_pin.sym} -20 30 0 0 {name=p2 lab=THRU}
C {lab_pin.sym} 20 -30 0 1 {name=p3 lab=CPL}
C {lab_pin.sym} 20 30 0 1 {name=p4 lab=ISO}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=2.78e-6 l=2.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=p5 lab=IN}
C {lab_pin.sym} 200 30 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim w=2.78e-6 l=2.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=p7 lab=THRU}
C {lab_pin.sym} 300 30 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C3 model=cap_cmim w=2.78e-6 l=2.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=p9 lab=CPL}
C {lab_pin.sym} 400 30 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C4 model=cap_cmim w=2.78e-6 l=2.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=p11 lab=ISO}
C {lab_pin.sym} 500 30 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C5 model=cap_cmim w=4.65e-6 l=4.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=p13 lab=IN}
C {lab_pin.sym} 600 30 0 0 {name=p14 lab=CPL}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C6 model=cap_cmim w=4.65e-6 l=4.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=p15 lab=THRU}
C {lab_pin.sym} 700 30 0 0 {name=p16 lab=ISO}
C {iopin.sym} -200 -200 0 0 {name=p17 lab=IN}
C {iopin.sym} -200 -170 0 0 {name=p18 lab=THRU}
C {iopin.sym} -200 -140 0 0 {name=p19 lab=CPL}
C {iopin.sym} -200 -110 0 0 {name=p20 lab=ISO}
C {iopin.sym} -200 -80 0 0 {name=p21 lab=VSS}
