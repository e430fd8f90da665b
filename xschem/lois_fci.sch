v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {LOIS trigger: input inverter with feedback latch, and the slope detector} -120 -420 0 0 0.5 0.5 {}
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
N 1960 -30 1960 -160 {lab=b}
N 1920 0 1900 0 {lab=s}
N 1900 0 1900 -320 {lab=s}
N 1960 0 2090 0 {lab=vss}
N 2090 0 2090 -120 {lab=vss}
N 1960 30 2110 30 {lab=vss}
N 2110 30 2110 -120 {lab=vss}
N 2380 -30 2380 -120 {lab=vss}
N 2340 0 2320 0 {lab=trig}
N 2320 0 2320 -200 {lab=trig}
N 2380 0 2510 0 {lab=vss}
N 2510 0 2510 -120 {lab=vss}
N 2380 30 2530 30 {lab=vss}
N 2530 30 2530 -120 {lab=vss}
N 2780 -30 2780 -200 {lab=trig}
N 2780 30 2930 30 {lab=vss}
N 2930 30 2930 -120 {lab=vss}
N 3200 -30 3200 -280 {lab=vdd}
N 3200 30 3350 30 {lab=s}
N 3350 30 3350 -320 {lab=s}
N 3620 -30 3620 -320 {lab=s}
N 3620 30 3770 30 {lab=vss}
N 3770 30 3770 -120 {lab=vss}
N 0 -320 3900 -320 {lab=s}
N 0 -280 3900 -280 {lab=vdd}
N 0 -240 3900 -240 {lab=a}
N 0 -200 3900 -200 {lab=trig}
N 0 -160 3900 -160 {lab=b}
N 0 -120 3900 -120 {lab=vss}
C {devices/iopin.sym} 0 -280 0 1 {name=p1 lab=vdd}
C {devices/ipin.sym} 0 -240 0 0 {name=p2 lab=a}
C {devices/opin.sym} 0 -200 0 1 {name=p3 lab=trig}
C {devices/opin.sym} 0 -160 0 1 {name=p4 lab=b}
C {devices/opin.sym} 0 -320 0 1 {name=p5 lab=s}
C {devices/iopin.sym} 0 -120 0 1 {name=p6 lab=vss}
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
l=0.9e-6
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
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 0 0 0 {name=MS
l=0.45e-6
w=200e-6
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 0 0 0 {name=CT
l=10e-6
w=10e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2780 0 0 0 {name=RT
w=0.5e-6
l=314e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 3200 0 0 0 {name=CS
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 3620 0 0 0 {name=RS
w=0.5e-6
l=8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
T {MPA: 10 um INV_A pull-up: trig rises with the rail on a
fast edge while a is held low; 30 um (with MNF 30 um)
left g's lag behind the rail at -1.03 V at ss_cold
(doc/attempts/turn_on_track_3.txt)} 220 70 0 0 0.25 0.25 {}
T {MNA: 3 um INV_A pull-down: weak, so the trip stays low
(0.59 V at a 1.2 V rail at tt, bench model_fci) and the
hold lasts; 1.5 um (with RT 490 um, no CT) ended the
hold early at ss_hot, first zap 3.48 V (bench hbm2)} 640 70 0 0 0.25 0.25 {}
T {MPF: 4/0.9 um INV_FB pull-up: holds b at vdd in standby.
b carries no capacitor, so it follows a 1 us ramp (bench
por1us); the long channel slows b's rise when trig falls
at the end of the hold (with the driver at 600 um and CT
12 um, 0.45 um left 0.55 V before a second zap at ss_hot,
0.9 um 0.08 V, bench hbm2)} 1060 70 0 0 0.25 0.25 {}
T {MNF: 10 um INV_FB pull-down: pulls b to 0 against
MPF once trig passes threshold, latches on; 30 um
(with MPA 30 um) gained no turn-on (turn_on_track_3.txt)} 1480 70 0 0 0.25 0.25 {}
T {MS: 200 um slope detector output: pulls b to vss while
s is up on a fast edge, from any level of the rail, so
the driver fires and a, dragged down through Mcap, sets
the latch; with CS 25 um and RS 2 um, 80 um let a zap on
a rail held at 1.2 V reach 3.11 V at ss_hot, 200 um
2.97 V (bench hbmpre)} 1900 70 0 0 0.25 0.25 {}
T {CT: 10 x 10 um hv NMOS on trig, ~0.44 pF while trig
is high: slows trig's fall at the end of the hold, so
the clamp lets go once the rail has collapsed. Without
it (RT 490 um, MPF 0.45 um) the hold at ss_hot ended with
charge left and the rail rose to 3.85 V (bench hbm2); as
drawn, before a second zap at ss_cold: none 1.00 V,
10 um 0.76 V, 16 um 0.70 V (hbm2)} 2320 70 0 0 0.25 0.25 {}
T {RT: 314 um rhigh, ~1.0 MOhm at tt (0.61 at ss_hot, 1.48
at ff_cold) trig leaker: keeps trig at 0 on a slow ramp
at -40 C where no subthreshold leakage does it; the rppd
of the same value was 2000 um; 200 um (with CT 12 um)
left 0.94 V before a second zap at ss_hot (hbm2)} 2740 70 0 0 0.25 0.25 {}
T {CS: 25 x 25 um MIM, ~0.94 pF from vdd to s: linear from
0 V, and rated for the full rail (an hv MOS capacitor is
in depletion under its threshold: 20 x 20 um gave a first
zap of 2.71 V at ss_cold); 18 um let a zap on a rail left
at 0.95 V reach 3.23 V at ss_hot (bench hbmpre)} 3160 70 0 0 0.25 0.25 {}
T {RS: 8 um rhigh, ~26 kOhm: with CS and MS's gate about
35 ns. A zap (1 to 2 V/ns) lifts s near the rail, the
powered step (0.05 V/ns) leaves g at 7 mV worst (bench
step), a 1 us power-up lifts s by millivolts; 2 um gave
2.98 V at ss_hot on the powered zap, 8 um 2.84 V (hbmpre)} 3580 70 0 0 0.25 0.25 {}
