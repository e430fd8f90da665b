v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {LOIS disable keeper: en_n high holds the clamp off} -120 -420 0 0 0.5 0.5 {}
N 260 -30 260 -200 {lab=en_n}
N 260 30 410 30 {lab=dis}
N 410 30 410 -120 {lab=dis}
N 700 -30 700 -160 {lab=vss}
N 660 0 640 0 {lab=dis}
N 640 0 640 -120 {lab=dis}
N 700 0 830 0 {lab=vss}
N 830 0 830 -160 {lab=vss}
N 700 30 850 30 {lab=vss}
N 850 30 850 -160 {lab=vss}
N 1100 -30 1100 -120 {lab=dis}
N 1100 30 1250 30 {lab=vss}
N 1250 30 1250 -160 {lab=vss}
N 1540 -30 1540 -120 {lab=dis}
N 1500 0 1480 0 {lab=g}
N 1480 0 1480 -280 {lab=g}
N 1540 0 1670 0 {lab=vss}
N 1670 0 1670 -160 {lab=vss}
N 1540 30 1690 30 {lab=vss}
N 1690 30 1690 -160 {lab=vss}
N 1960 -30 1960 -280 {lab=g}
N 1920 0 1900 0 {lab=dis}
N 1900 0 1900 -120 {lab=dis}
N 1960 0 2090 0 {lab=vss}
N 2090 0 2090 -160 {lab=vss}
N 1960 30 2110 30 {lab=vss}
N 2110 30 2110 -160 {lab=vss}
N 2380 -30 2380 -240 {lab=trig}
N 2340 0 2320 0 {lab=dis}
N 2320 0 2320 -120 {lab=dis}
N 2380 0 2510 0 {lab=vss}
N 2510 0 2510 -160 {lab=vss}
N 2380 30 2530 30 {lab=vss}
N 2530 30 2530 -160 {lab=vss}
N 2800 -30 2800 -320 {lab=s}
N 2760 0 2740 0 {lab=dis}
N 2740 0 2740 -120 {lab=dis}
N 2800 0 2930 0 {lab=vss}
N 2930 0 2930 -160 {lab=vss}
N 2800 30 2950 30 {lab=vss}
N 2950 30 2950 -160 {lab=vss}
N 0 -320 3300 -320 {lab=s}
N 0 -280 3300 -280 {lab=g}
N 0 -240 3300 -240 {lab=trig}
N 0 -200 3300 -200 {lab=en_n}
N 0 -160 3300 -160 {lab=vss}
N 0 -120 3300 -120 {lab=dis}
C {devices/iopin.sym} 0 -280 0 1 {name=p1 lab=g}
C {devices/iopin.sym} 0 -240 0 1 {name=p2 lab=trig}
C {devices/iopin.sym} 0 -320 0 1 {name=p3 lab=s}
C {devices/ipin.sym} 0 -200 0 0 {name=p4 lab=en_n}
C {devices/iopin.sym} 0 -160 0 1 {name=p5 lab=vss}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l6 sig_type=std_logic lab=dis}
C {sg13g2_pr/rhigh.sym} 260 0 0 0 {name=RF
w=0.5e-6
l=6.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 0 0 0 {name=CF
l=10e-6
w=10e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1100 0 0 0 {name=RPD
w=0.5e-6
l=63e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 0 0 0 {name=MNG
l=0.45e-6
w=2e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 0 0 0 {name=MK1
l=0.45e-6
w=100e-6
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 0 0 0 {name=MK2
l=0.45e-6
w=2e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 0 0 0 {name=MK3
l=0.45e-6
w=4e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {RF: 6.2 um rhigh, ~20 kOhm (the rppd of the same
value was 40 um): with CF filters en_n (a glitch or a
coupled pin inside the turn-on does not disable)} 220 70 0 0 0.25 0.25 {}
T {CF: 10 x 10 um hv NMOS, ~0.5 pF: with RF about
10 ns, so en_n settles on dis in about 20 ns
(bench enpup)} 640 70 0 0 0.25 0.25 {}
T {RPD: 63 um rhigh, ~200 kOhm weak pull-down (the
rppd of the same value was 400 um): an open en_n
leaves the clamp armed} 1060 70 0 0 0.25 0.25 {}
T {MNG: 2 um: holds dis at vss while g is high, against
RF's current: the clamp cannot be disabled mid-zap
(bench hbminv: en_n driven high by an inverter on the
zapped rail)} 1480 70 0 0 0.25 0.25 {}
T {MK1: 100 um keeper: holds g at vss when en_n is high,
against the driver; its drain junction also helps hold
g near vss on a negative zap: 20 um (with MGN 100 um)
let it reach -3.33 V at ss_hot (bench hbmneg)} 1900 70 0 0 0.25 0.25 {}
T {MK2: 2 um keeper: holds trig at vss when en_n is high,
so the latch stays off. 10 um without MK3 still left
44 mA at tt 50 ns after a 5 ns power-up (bench enpup):
MS, not the latch, held b low} 2320 70 0 0 0.25 0.25 {}
T {MK3: 4 um: holds s at vss when en_n is high, so the
slope detector cannot pull b down through a fast
power-up (bench enpup: 0.33 uA worst, at ff_hot, 50 ns
after the edge); CS passes about 0.25 mA at 0.26 V/ns} 2740 70 0 0 0.25 0.25 {}
