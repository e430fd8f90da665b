v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {LOIS BigFET: rail clamp device} -120 -300 0 0 0.5 0.5 {}
N 280 -30 280 -200 {lab=d}
N 240 0 220 0 {lab=g}
N 220 0 220 -160 {lab=g}
N 280 0 410 0 {lab=s}
N 410 0 410 -120 {lab=s}
N 280 30 430 30 {lab=s}
N 430 30 430 -120 {lab=s}
N 0 -200 480 -200 {lab=d}
N 0 -160 480 -160 {lab=g}
N 0 -120 480 -120 {lab=s}
C {devices/iopin.sym} 0 -200 0 1 {name=p1 lab=d}
C {devices/ipin.sym} 0 -160 0 0 {name=p2 lab=g}
C {devices/iopin.sym} 0 -120 0 1 {name=p3 lab=s}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M1
l=0.45e-6
w=6000e-6
ng=600
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {M1: 600 fingers of 10 um: 1.33 A at Vds <= 3 V at
ss_hot; one instance with ng keeps the
simulation fast} 220 70 0 0 0.25 0.25 {}
