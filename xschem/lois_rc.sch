v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {LOIS RC timer: rail-edge detector and the hold's RC} -120 -340 0 0 0.5 0.5 {}
N 260 -30 260 -240 {lab=vdd}
N 260 30 410 30 {lab=a}
N 410 30 410 -200 {lab=a}
N 700 -30 700 -200 {lab=a}
N 660 0 640 0 {lab=b}
N 640 0 640 -160 {lab=b}
N 700 0 830 0 {lab=a}
N 830 0 830 -200 {lab=a}
N 700 30 850 30 {lab=a}
N 850 30 850 -200 {lab=a}
N 0 -240 1320 -240 {lab=vdd}
N 0 -200 1320 -200 {lab=a}
N 0 -160 1320 -160 {lab=b}
N 0 -120 1320 -120 {lab=vss}
C {devices/iopin.sym} 0 -240 0 1 {name=p1 lab=vdd}
C {devices/opin.sym} 0 -200 0 1 {name=p2 lab=a}
C {devices/ipin.sym} 0 -160 0 0 {name=p3 lab=b}
C {devices/iopin.sym} 0 -120 0 1 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=R
w=0.5e-6
l=800e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=Mcap
l=30e-6
w=30e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {R: ~412 kOhm: with Mcap sets the hold under HBM (1.8 us
at ss_cold, bench hbm, where the rail would rise again after
an early release); 1000 um left ff_hot's 0.917 us within
0.1 ns (doc/attempts/hbm_hold_1.txt)} 220 70 0 0 0.25 0.25 {}
T {Mcap: 30 x 30 um lv oxide, ~3x hv C/area: 11 pF inverted,
2.2 pF at 0 V (bench model_rc, tt); own n-well on a; 0 V
across it in standby (a = b = vdd); 40 um wide left
ff_hot's hold within 0.1 ns (doc/attempts/hbm_hold_2.txt)} 640 70 0 0 0.25 0.25 {}
