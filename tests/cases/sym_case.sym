v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x7"
}
V {}
S {}
E {}
L 4 0 0 100 0 {}
L 4 100 0 100 50 {}
L 4 100 50 0 50 {}
L 4 0 50 0 0 {}
P 4 4 70 30 90 30 90 45 70 30 {fill=true}
B 5 -2 -2 2 2 {name=a dir=inout}
