v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fp_varactor} -160 -260 0 0 0.5 0.5 {}
T {l=0.5u: the NQS channel raises Cmax/Cmin to about 4, which buys more range than its lower Q costs} 60 -60 0 0 0.2 0.2 {}
T {16 one-finger units of 1u (about 100 to 28 fF over the window), the count barely matters once L1 follows} 60 -40 0 0 0.2 0.2 {}
T {rfmode=1 so the gate and bulk resistance are in the loss} 60 -20 0 0 0.2 0.2 {}
T {rhigh bias feed, 54 k is over 500 times the load impedance at 60 GHz} 260 60 0 0 0.2 0.2 {}
T {local RF ground of the control node, 2.6 ohm at 60 GHz} 460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=M1[15:0] l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=CTL}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=RF}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=CTL}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/rhigh.sym} 240 0 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -30 0 0 {name=p5 lab=VGB}
C {lab_pin.sym} 240 30 0 0 {name=p6 lab=RF}
C {sg13g2_pr/cap_cmim.sym} 440 0 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=p7 lab=CTL}
C {lab_pin.sym} 440 30 0 0 {name=p8 lab=VSS}
C {iopin.sym} -200 -200 0 0 {name=p9 lab=RF}
C {iopin.sym} -200 -170 0 0 {name=p10 lab=CTL}
C {iopin.sym} -200 -140 0 0 {name=p11 lab=VGB}
C {iopin.sym} -200 -110 0 0 {name=p12 lab=VSS}
