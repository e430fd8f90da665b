v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {LOIS BigFET: rail clamp device, 12 x 50 fingers of 10 um} -120 -300 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -200 0 1 {name=p1 lab=d}
C {devices/ipin.sym} 0 -160 0 0 {name=p2 lab=g}
C {devices/iopin.sym} 0 -120 0 1 {name=p3 lab=s}
N 280 -30 280 -200 {lab=d}
N 240 0 220 0 {lab=g}
N 220 0 220 -160 {lab=g}
N 280 0 410 0 {lab=s}
N 410 0 410 -120 {lab=s}
N 280 30 430 30 {lab=s}
N 430 30 430 -120 {lab=s}
N 580 -30 580 -200 {lab=d}
N 540 0 520 0 {lab=g}
N 520 0 520 -160 {lab=g}
N 580 0 710 0 {lab=s}
N 710 0 710 -120 {lab=s}
N 580 30 730 30 {lab=s}
N 730 30 730 -120 {lab=s}
N 880 -30 880 -200 {lab=d}
N 840 0 820 0 {lab=g}
N 820 0 820 -160 {lab=g}
N 880 0 1010 0 {lab=s}
N 1010 0 1010 -120 {lab=s}
N 880 30 1030 30 {lab=s}
N 1030 30 1030 -120 {lab=s}
N 1180 -30 1180 -200 {lab=d}
N 1140 0 1120 0 {lab=g}
N 1120 0 1120 -160 {lab=g}
N 1180 0 1310 0 {lab=s}
N 1310 0 1310 -120 {lab=s}
N 1180 30 1330 30 {lab=s}
N 1330 30 1330 -120 {lab=s}
N 1480 -30 1480 -200 {lab=d}
N 1440 0 1420 0 {lab=g}
N 1420 0 1420 -160 {lab=g}
N 1480 0 1610 0 {lab=s}
N 1610 0 1610 -120 {lab=s}
N 1480 30 1630 30 {lab=s}
N 1630 30 1630 -120 {lab=s}
N 1780 -30 1780 -200 {lab=d}
N 1740 0 1720 0 {lab=g}
N 1720 0 1720 -160 {lab=g}
N 1780 0 1910 0 {lab=s}
N 1910 0 1910 -120 {lab=s}
N 1780 30 1930 30 {lab=s}
N 1930 30 1930 -120 {lab=s}
N 2080 -30 2080 -200 {lab=d}
N 2040 0 2020 0 {lab=g}
N 2020 0 2020 -160 {lab=g}
N 2080 0 2210 0 {lab=s}
N 2210 0 2210 -120 {lab=s}
N 2080 30 2230 30 {lab=s}
N 2230 30 2230 -120 {lab=s}
N 2380 -30 2380 -200 {lab=d}
N 2340 0 2320 0 {lab=g}
N 2320 0 2320 -160 {lab=g}
N 2380 0 2510 0 {lab=s}
N 2510 0 2510 -120 {lab=s}
N 2380 30 2530 30 {lab=s}
N 2530 30 2530 -120 {lab=s}
N 2680 -30 2680 -200 {lab=d}
N 2640 0 2620 0 {lab=g}
N 2620 0 2620 -160 {lab=g}
N 2680 0 2810 0 {lab=s}
N 2810 0 2810 -120 {lab=s}
N 2680 30 2830 30 {lab=s}
N 2830 30 2830 -120 {lab=s}
N 2980 -30 2980 -200 {lab=d}
N 2940 0 2920 0 {lab=g}
N 2920 0 2920 -160 {lab=g}
N 2980 0 3110 0 {lab=s}
N 3110 0 3110 -120 {lab=s}
N 2980 30 3130 30 {lab=s}
N 3130 30 3130 -120 {lab=s}
N 3280 -30 3280 -200 {lab=d}
N 3240 0 3220 0 {lab=g}
N 3220 0 3220 -160 {lab=g}
N 3280 0 3410 0 {lab=s}
N 3410 0 3410 -120 {lab=s}
N 3280 30 3430 30 {lab=s}
N 3430 30 3430 -120 {lab=s}
N 3580 -30 3580 -200 {lab=d}
N 3540 0 3520 0 {lab=g}
N 3520 0 3520 -160 {lab=g}
N 3580 0 3710 0 {lab=s}
N 3710 0 3710 -120 {lab=s}
N 3580 30 3730 30 {lab=s}
N 3730 30 3730 -120 {lab=s}
N 0 -200 3860 -200 {lab=d}
N 0 -160 3860 -160 {lab=g}
N 0 -120 3860 -120 {lab=s}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M1
l=0.45e-6
w=500e-6
ng=50
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=M2
l=0.45e-6
w=500e-6
ng=50
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 0 0 0 {name=M3
l=0.45e-6
w=500e-6
ng=50
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 0 0 0 {name=M4
l=0.45e-6
w=500e-6
ng=50
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 0 0 0 {name=M5
l=0.45e-6
w=500e-6
ng=50
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 0 0 0 {name=M6
l=0.45e-6
w=500e-6
ng=50
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 0 0 0 {name=M7
l=0.45e-6
w=500e-6
ng=50
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 0 0 0 {name=M8
l=0.45e-6
w=500e-6
ng=50
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 0 0 0 {name=M9
l=0.45e-6
w=500e-6
ng=50
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 0 0 0 {name=M10
l=0.45e-6
w=500e-6
ng=50
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3260 0 0 0 {name=M11
l=0.45e-6
w=500e-6
ng=50
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3560 0 0 0 {name=M12
l=0.45e-6
w=500e-6
ng=50
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {M1-M12: 600 fingers of 10 um at 0.45 um (the shortest hv length has the highest
threshold, so the least leakage at ff_hot): 1.33 A at Vds <= 3 V at ss_hot.
Twelve devices of 50 fingers, as the layout draws them (two a row, six rows):
one instance of ng 600 hides the per-device body network and reads the
HBM peak about 0.2 V low} 220 70 0 0 0.25 0.25 {}
