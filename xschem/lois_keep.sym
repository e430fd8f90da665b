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
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 7 -100 -20 -80 -20 {}
L 7 80 -20 100 -20 {}
L 7 80 20 100 20 {}
L 7 80 40 100 40 {}
L 7 0 50 0 70 {}
B 5 97.5 -22.5 102.5 -17.5 {name=g dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=trig dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=s dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=en_n dir=in}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {en_n} -75 -26 0 0 0.2 0.2 {}
T {g} 75 -26 0 1 0.2 0.2 {}
T {trig} 75 14 0 1 0.2 0.2 {}
T {s} 75 34 0 1 0.2 0.2 {}
T {vss} 5 32 0 0 0.2 0.2 {}
T {@symname} -75 75 0 0 0.25 0.25 {}
T {@name} -75 -80 0 0 0.25 0.25 {}
