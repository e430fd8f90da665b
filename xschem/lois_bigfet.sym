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
L 7 0 -50 0 -30 {}
L 7 0 30 0 50 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=d dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=g dir=in}
B 5 -2.5 47.5 2.5 52.5 {name=s dir=inout}
T {g} -75 -6 0 0 0.2 0.2 {}
T {d} 5 -26 0 0 0.2 0.2 {}
T {s} 5 12 0 0 0.2 0.2 {}
T {@symname} -75 55 0 0 0.25 0.25 {}
T {@name} -75 -60 0 0 0.25 0.25 {}
