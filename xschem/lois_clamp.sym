v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path lois_clamp.sym]]/../spice/lois_clamp.spice])"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -60 0 -15 {}
L 4 0 20 0 60 {}
L 4 -20 -15 20 -15 {}
L 4 20 -15 26 -21 {}
L 4 -20 -15 -26 -9 {}
L 4 -50 0 -32 0 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
L 7 -80 0 -60 0 {}
P 4 4 -20 20 20 20 0 -15 -20 20 {fill=true}
A 4 -55 0 5 180 360 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=en_n dir=in}
T {vdd} 5 -56 0 0 0.2 0.2 {}
T {vss} 5 42 0 0 0.2 0.2 {}
T {en_n} -56 8 0 0 0.2 0.2 {}
T {@symname} 8 62 0 0 0.25 0.25 {}
T {@name} 10 -80 0 0 0.25 0.25 {}
