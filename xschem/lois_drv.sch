v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {LOIS BigFET gate driver} -120 -340 0 0 0.5 0.5 {}
N 280 -30 280 -240 {lab=vdd}
N 240 0 220 0 {lab=b}
N 220 0 220 -200 {lab=b}
N 280 0 410 0 {lab=vdd}
N 410 0 410 -240 {lab=vdd}
N 280 30 430 30 {lab=g}
N 430 30 430 -160 {lab=g}
N 700 -30 700 -160 {lab=g}
N 660 0 640 0 {lab=b}
N 640 0 640 -200 {lab=b}
N 700 0 830 0 {lab=vss}
N 830 0 830 -120 {lab=vss}
N 700 30 850 30 {lab=vss}
N 850 30 850 -120 {lab=vss}
N 1100 -30 1100 -160 {lab=g}
N 1100 30 1250 30 {lab=vss}
N 1250 30 1250 -120 {lab=vss}
N 0 -240 1320 -240 {lab=vdd}
N 0 -200 1320 -200 {lab=b}
N 0 -160 1320 -160 {lab=g}
N 0 -120 1320 -120 {lab=vss}
C {devices/iopin.sym} 0 -240 0 1 {name=p1 lab=vdd}
C {devices/ipin.sym} 0 -200 0 0 {name=p2 lab=b}
C {devices/opin.sym} 0 -160 0 1 {name=p3 lab=g}
C {devices/iopin.sym} 0 -120 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MPD
l=0.45e-6
w=800e-6
ng=80
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 0 0 0 {name=MND
l=0.45e-6
w=100e-6
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=RG
w=0.5e-6
l=600e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {MPD: 800 um: charges the ~14 pF BigFET gate in the
10 ns edge; 400 um gave 2.34 V at ss_cold, 800 um 2.27 V} 220 70 0 0 0.25 0.25 {}
T {RG: ~310 kOhm gate pull-down: holds g while every device
is subthreshold at the start of a 10 us ramp (BigFET 8.5 uA
at ff_hot, 60 uA without); 104 kOhm ended the hold at
ss_cold at 1.10 us and the rail rose again to 1.74 V, 310 kOhm
holds to 1.65 us with 0.89 V after} 1060 70 0 0 0.25 0.25 {}
T {MND: 100 um: holds g at 0 in standby and on a power-up
against the BigFET Cgd; 600 um lowered g on the 10 us
ramp at ff_hot from 0.222 to 0.176 V, still over the
80 mV budget (doc/attempts/por_g_2.txt)} 640 70 0 0 0.25 0.25 {}
