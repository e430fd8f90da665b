v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 80 -30 80 30 {}
L 4 80 30 -80 30 {}
L 4 -80 30 -80 -30 {}
L 7 -100 0 -80 0 {}
L 7 80 0 100 0 {}
L 7 0 -50 0 -30 {}
L 7 0 30 0 50 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=a dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=b dir=in}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {b} -75 -6 0 0 0.2 0.2 {}
T {a} 75 -6 0 1 0.2 0.2 {}
T {vdd} 5 -26 0 0 0.2 0.2 {}
T {vss} 5 12 0 0 0.2 0.2 {}
T {@symname} -75 55 0 0 0.25 0.25 {}
T {@name} -75 -60 0 0 0.25 0.25 {}
