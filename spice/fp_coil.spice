* fencephase coil models

* coupled coil pair
* Every coil has Q = 15 at 60.5 GHz from a fixed series resistance. The resistor
* is the coil's own loss, so it is a plain model element and not a kit device.
.subckt fp_coil_pair A1 B1 A2 B2 inductance=180p coupling=0.75
L1 A1 m1 {inductance}
R1 m1 B1 {2*3.141592653589793*60.5e9*inductance/15}
L2 A2 m2 {inductance}
R2 m2 B2 {2*3.141592653589793*60.5e9*inductance/15}
K1 L1 L2 {coupling}
.ends fp_coil_pair

* single coil
.subckt fp_coil A B inductance=100p
L1 A m1 {inductance}
R1 m1 B {2*3.141592653589793*60.5e9*inductance/15}
.ends fp_coil
