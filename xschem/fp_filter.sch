v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fp_filter} -400 -300 0 0 0.5 0.5 {}
T {RC is 0.16 us with the 1 pF at each varactor CTL included, and the code step reaches 63 % in 0.21 us with the buffer at typical.} -400 120 0 0 0.2 0.2 {}
T {rhigh at -2300 ppm/K and the wcs corners stretch it to 0.34 us at slow_cold.} -400 140 0 0 0.2 0.2 {}
T {31 k series, sized for the time constant; it also isolates the buffer from the capacitance} 30 -10 0 0 0.2 0.2 {}
T {4 equal units, 3.0 pF} 330 -10 0 0 0.2 0.2 {}
T {10 k branch, with the 1 pF at CTL a 16 MHz pole, 20 times above the main one; isolates the two control nodes at RF} 630 -10 0 0 0.2 0.2 {}
T {same as RA} 1030 -10 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=OUTA}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=1e-6 l=21e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=p5 lab=IN}
C {lab_pin.sym} 0 30 0 0 {name=p6 lab=MID}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1[3:0] model=cap_cmim w=22.4e-6 l=22.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=p7 lab=MID}
C {lab_pin.sym} 300 30 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=RA w=0.5e-6 l=3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=p9 lab=MID}
C {lab_pin.sym} 600 30 0 0 {name=p10 lab=OUTA}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=RB w=0.5e-6 l=3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=p11 lab=MID}
C {lab_pin.sym} 1000 30 0 0 {name=p12 lab=OUTB}
