v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fp_buffer} -400 -300 0 0 0.5 0.5 {}
T {Non-inverting gain G = 3 from INP to OUT. No start-up circuit is needed, because every bias comes from the IBIAS current.} -400 120 0 0 0.2 0.2 {}
T {The PMOS sources hold their gate-source voltage to VDD, the first stage and the Miller capacitor are referred to VSS, so supply ripple enters mainly through the output source gds.} -400 140 0 0 0.2 0.2 {}
T {bias diode, 2 units of 5 uA; L = 1u for output resistance} 60 -10 0 0 0.2 0.2 {}
T {tail, 4 units, 20 uA} 460 -10 0 0 0.2 0.2 {}
T {output source, 10 units, 50 uA; 0.18 V of headroom at OUT = 0.9 V and VDD = 1.08 V} 860 -10 0 0 0.2 0.2 {}
T {weak inversion for gm; bulk on TAIL, because a bulk on VDD moves TAIL with the supply and couples it into INP} 460 290 0 0 0.2 0.2 {}
T {20u/1u, 4 times the gate area of 10u/0.5u at the same W/L, halves the offset; 40u/0.5u would raise gm and the crossover and lose phase margin} 460 390 0 0 0.2 0.2 {}
T {matches M1} 860 290 0 0 0.2 0.2 {}
T {wide for a low VGS, so the input pair stays saturated at INP = 0.1 V} 860 590 0 0 0.2 0.2 {}
T {mirror of MN1} 460 590 0 0 0.2 0.2 {}
T {two units each, for the common-centroid row MN1 MN2 MN2 MN1} 460 690 0 0 0.2 0.2 {}
T {4u/2u, 4 times the gate area of 2u/1u at the same W/L, so gm stays and the referred offset halves; a wider mirror raises gm and gains nothing} 460 710 0 0 0.2 0.2 {}
T {4 times the mirror density at about 40 uA, which cancels the systematic offset} 1260 590 0 0 0.2 0.2 {}
T {4.2 k, over twice 1/gm of MN3 (1.8 k), puts the zero in the left half plane near 170 MHz to win back the phase that the larger pair and mirror cost} 1230 290 0 0 0.2 0.2 {}
T {0.39 pF, gain-bandwidth about 45 MHz, loop crossover 15 MHz} 1530 290 0 0 0.2 0.2 {}
T {9.8 k unit strips, 4 over 2 gives G = 3} 1830 290 0 0 0.2 0.2 {}
T {59 k divider, 15 uA and 18 uW at OUT = 0.9 V} 2130 290 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=INP}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB[1:0] l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=p6 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=p7 lab=IBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=p8 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=p9 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MT[3:0] l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=p10 lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=p11 lab=IBIAS}
C {lab_pin.sym} 420 -30 0 1 {name=p12 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=p13 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MO[9:0] l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=p14 lab=OUT}
C {lab_pin.sym} 780 0 0 0 {name=p15 lab=IBIAS}
C {lab_pin.sym} 820 -30 0 1 {name=p16 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=p17 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M1 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=p18 lab=X}
C {lab_pin.sym} 380 300 0 0 {name=p19 lab=INP}
C {lab_pin.sym} 420 270 0 1 {name=p20 lab=TAIL}
C {lab_pin.sym} 420 300 0 1 {name=p21 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M2 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=p22 lab=A}
C {lab_pin.sym} 780 300 0 0 {name=p23 lab=FB}
C {lab_pin.sym} 820 270 0 1 {name=p24 lab=TAIL}
C {lab_pin.sym} 820 300 0 1 {name=p25 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MN1[1:0] l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=p26 lab=A}
C {lab_pin.sym} 780 600 0 0 {name=p27 lab=A}
C {lab_pin.sym} 820 630 0 1 {name=p28 lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=p29 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN2[1:0] l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=p30 lab=X}
C {lab_pin.sym} 380 600 0 0 {name=p31 lab=A}
C {lab_pin.sym} 420 630 0 1 {name=p32 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=p33 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN3 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=p34 lab=OUT}
C {lab_pin.sym} 1180 600 0 0 {name=p35 lab=X}
C {lab_pin.sym} 1220 630 0 1 {name=p36 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=p37 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RZ w=0.5e-6 l=8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=p38 lab=X}
C {lab_pin.sym} 1200 330 0 0 {name=p39 lab=Z}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=CC model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=p40 lab=OUT}
C {lab_pin.sym} 1500 330 0 0 {name=p41 lab=Z}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=RT[3:0] w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 270 0 0 {name=p42 lab=OUT,F[3],F[2],F[1]}
C {lab_pin.sym} 1800 330 0 0 {name=p43 lab=F[3],F[2],F[1],FB}
C {sg13g2_pr/rppd.sym} 2100 300 0 0 {name=RB[1:0] w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 270 0 0 {name=p44 lab=FB,G[1]}
C {lab_pin.sym} 2100 330 0 0 {name=p45 lab=G[1],VSS}
