v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {LOIS trigger: input inverter with feedback latch} -120 -380 0 0 0.5 0.5 {}
N 280 -30 280 -280 {lab=vdd}
N 240 0 220 0 {lab=a}
N 220 0 220 -240 {lab=a}
N 280 0 410 0 {lab=vdd}
N 410 0 410 -280 {lab=vdd}
N 280 30 430 30 {lab=trig}
N 430 30 430 -200 {lab=trig}
N 700 -30 700 -200 {lab=trig}
N 660 0 640 0 {lab=a}
N 640 0 640 -240 {lab=a}
N 700 0 830 0 {lab=vss}
N 830 0 830 -120 {lab=vss}
N 700 30 850 30 {lab=vss}
N 850 30 850 -120 {lab=vss}
N 1120 -30 1120 -280 {lab=vdd}
N 1080 0 1060 0 {lab=trig}
N 1060 0 1060 -200 {lab=trig}
N 1120 0 1250 0 {lab=vdd}
N 1250 0 1250 -280 {lab=vdd}
N 1120 30 1270 30 {lab=b}
N 1270 30 1270 -160 {lab=b}
N 1540 -30 1540 -160 {lab=b}
N 1500 0 1480 0 {lab=trig}
N 1480 0 1480 -200 {lab=trig}
N 1540 0 1670 0 {lab=vss}
N 1670 0 1670 -120 {lab=vss}
N 1540 30 1690 30 {lab=vss}
N 1690 30 1690 -120 {lab=vss}
N 1960 -30 1960 -120 {lab=vss}
N 1920 0 1900 0 {lab=b}
N 1900 0 1900 -160 {lab=b}
N 1960 0 2090 0 {lab=vss}
N 2090 0 2090 -120 {lab=vss}
N 1960 30 2110 30 {lab=vss}
N 2110 30 2110 -120 {lab=vss}
N 2360 -30 2360 -200 {lab=trig}
N 2360 30 2510 30 {lab=vss}
N 2510 30 2510 -120 {lab=vss}
N 0 -280 3420 -280 {lab=vdd}
N 0 -240 3420 -240 {lab=a}
N 0 -200 3420 -200 {lab=trig}
N 0 -160 3420 -160 {lab=b}
N 0 -120 3420 -120 {lab=vss}
C {devices/iopin.sym} 0 -280 0 1 {name=p1 lab=vdd}
C {devices/ipin.sym} 0 -240 0 0 {name=p2 lab=a}
C {devices/opin.sym} 0 -200 0 1 {name=p3 lab=trig}
C {devices/opin.sym} 0 -160 0 1 {name=p4 lab=b}
C {devices/iopin.sym} 0 -120 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MPA
l=0.45e-6
w=10e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 0 0 0 {name=MNA
l=0.45e-6
w=3e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=MPF
l=0.45e-6
w=4e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 0 0 0 {name=MNF
l=0.45e-6
w=10e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 0 0 0 {name=MCB
l=40e-6
w=40e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2360 0 0 0 {name=RT
w=0.5e-6
l=2000e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {MPA: 10 um INV_A pull-up: trig rises with the rail on a
fast edge while a is held low; 30 um (with MNF 30 um)
let g lag the rail more, -1.19 V at ss_cold
(doc/attempts/turn_on_track_3.txt)} 220 70 0 0 0.25 0.25 {}
T {MNA: 3 um INV_A pull-down: weak, so the trip stays low
(0.59 V at a 1.2 V rail at tt, bench model_fci) and the
hold lasts; stronger released early at hot corners;
2 um moved ff_hot's hold by 0.04 ns (hbm_hold_3.txt)} 640 70 0 0 0.25 0.25 {}
T {MPF: 4 um INV_FB pull-up: holds b at vdd in standby,
bootstraps Mcap on a slow ramp; 8 um released the hold
at 0.82 us at ss_cold and the rail recharged to 5.4 V} 1060 70 0 0 0.25 0.25 {}
T {MNF: 10 um INV_FB pull-down: pulls b to 0 against
MPF once trig passes threshold, latches on; 30 um
(with MPA 30 um) let g lag more (turn_on_track_3.txt)} 1480 70 0 0 0.25 0.25 {}
T {MCB: ~7.5 pF on b: keeps b heavy so that INV_FB's
pull-up and the driver PMOS gate do not couple it up on
a zap; 20 um gave 2.73 V at ss_cold, 40 um 2.34 V; 60 um
lifts g to 0.25 V on the ramp (b lags the rail)} 1900 70 0 0 0.25 0.25 {}
T {RT: ~1 MOhm trig leaker: keeps trig at 0 on a slow
ramp at -40 C where no subthreshold leakage does
it; 400 kOhm released the latch early} 2320 70 0 0 0.25 0.25 {}
