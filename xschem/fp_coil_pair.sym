v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
spice_sym_def="tcleval([read_data_nonewline [file dirname [abs_sym_path fp_coil_pair.sym]]/../spice/fp_coil.spice])"
format="@spiceprefix@name @@A1 @@B1 @@A2 @@B2 fp_coil_pair inductance=@inductance coupling=@coupling"
template="name=L1
spiceprefix=X
inductance=180p
coupling=0.75"
}
V {}
S {}
E {}
L 4 -20 -30 -20 -22.5 {}
L 4 -20 22.5 -20 30 {}
L 4 20 -30 20 -22.5 {}
L 4 20 22.5 20 30 {}
L 4 -5 -22.5 -5 22.5 {}
L 4 5 -22.5 5 22.5 {}
B 5 -22.5 -32.5 -17.5 -27.5 {name=A1 dir=inout}
B 5 -22.5 27.5 -17.5 32.5 {name=B1 dir=inout}
B 5 17.5 -32.5 22.5 -27.5 {name=A2 dir=inout}
B 5 17.5 27.5 22.5 32.5 {name=B2 dir=inout}
A 4 -20 15 7.5 270 180 {}
A 4 -20 0 7.5 270 180 {}
A 4 -20 -15 7.5 270 180 {}
A 4 20 15 7.5 90 180 {}
A 4 20 0 7.5 90 180 {}
A 4 20 -15 7.5 90 180 {}
A 4 -14 -24 1.5 0 360 {fill=true}
A 4 14 -24 1.5 0 360 {fill=true}
T {A1} -25 -40 0 1 0.15 0.15 {layer=7}
T {B1} -25 32 0 1 0.15 0.15 {layer=7}
T {A2} 25 -40 0 0 0.15 0.15 {layer=7}
T {B2} 25 32 0 0 0.15 0.15 {layer=7}
T {@name} 30 -20 0 0 0.2 0.2 {}
T {L=@inductance k=@coupling} 30 -5 0 0 0.2 0.2 {layer=13}
