v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {LOIS driver: one hv CMOS inverter into the BigFET's gate} -120 -420 0 0 0.5 0.5 {}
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
N 1120 -30 1120 -160 {lab=g}
N 1080 0 1060 0 {lab=vss}
N 1060 0 1060 -120 {lab=vss}
N 1120 0 1250 0 {lab=vss}
N 1250 0 1250 -120 {lab=vss}
N 1120 30 1270 30 {lab=vss}
N 1270 30 1270 -120 {lab=vss}
N 1520 -30 1520 -160 {lab=g}
N 1520 30 1670 30 {lab=vss}
N 1670 30 1670 -120 {lab=vss}
N 0 -240 1900 -240 {lab=vdd}
N 0 -200 1900 -200 {lab=b}
N 0 -160 1900 -160 {lab=g}
N 0 -120 1900 -120 {lab=vss}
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
w=50e-6
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=MGN
l=0.45e-6
w=200e-6
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1520 0 0 0 {name=RG
w=0.5e-6
l=94e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
T {MPD: 800 um: charges the ~14 pF BigFET gate in the
10 ns edge once MS has pulled b down; the 2 kV peak at
ss_hot (bench hbm): 800 um 2.376 V, 600 um 2.381 V,
but 600 um rises in 2.98 ns at ss_cold against the
3 ns of row drv_rise (signoff/lois_drv.toml), and 400 um
ended the hold at ss_hot with 1.07 V left (hbm2)} 220 70 0 0 0.25 0.25 {}
T {MND: 50 um: holds g at 0 in standby and on a power-up
against the BigFET Cgd, with RG; halving it from 100 um
moved the ss_hot peak by under 1 mV and the 1 us ramp's
current by under 2 % (benches hbm, por1us)} 640 70 0 0 0.25 0.25 {}
T {MGN: 200 um gate-grounded hv NMOS on g, off in standby.
On a negative zap the rail is below vss and MPD's drain
junction drags g down with it; MGN's channel keeps g
within a threshold of vss, so the BigFET conducts in
reverse: without it -3.56 V at ss_hot (bench hbmneg),
20 um -3.39 V, 100 um -3.23 V (-3.24 V extracted),
200 um in 20 fingers -3.13 V} 1060 70 0 0 0.25 0.25 {}
T {RG: 94 um rhigh, ~310 kOhm at tt (the rppd of the same
value was 600 um): holds g while every device is
subthreshold at the start of a 10 us ramp; with the rppd
circuit before the slope detector, 104 kOhm ended the
hold at ss_cold at 1.10 us and the rail rose to 1.74 V} 1480 70 0 0 0.25 0.25 {}
