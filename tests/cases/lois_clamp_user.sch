v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {LOIS clamp as a user places it: one 2 kV HBM zap onto the unpowered rail (the hbm bench's network)} -40 -300 0 0 0.4 0.4 {}
T {lois_clamp.sym is found through the project's xschem/ on XSCHEM_USER_LIBRARY_PATH, which the kit's xschemrc appends} -40 -270 0 0 0.25 0.25 {}
T {100 pF charged to 2 kV and let go with a 10 ns edge
(by superposition: a 10 ns step behind the 100 pF)} -120 -220 0 0 0.25 0.25 {}
T {HBM 1.5 kOhm} 120 -100 0 0 0.25 0.25 {}
T {package and bus:
2 nH, 0.1 Ohm} 270 -100 0 0 0.25 0.25 {}
T {core load} 390 -70 0 0 0.25 0.25 {}
T {en_n tied low
through 10 kOhm:
armed} 570 70 0 0 0.25 0.25 {}
N 0 -30 0 -120 {lab=nz}
N 0 30 0 60 {lab=GND}
N 0 -120 30 -120 {lab=nz}
N 90 -120 150 -120 {lab=nc}
N 210 -120 270 -120 {lab=npkg}
N 330 -120 390 -120 {lab=nbus}
N 450 -120 500 -120 {lab=vdd}
N 500 -120 760 -120 {lab=vdd}
N 500 -120 500 -90 {lab=vdd}
N 500 -30 500 0 {lab=GND}
N 760 40 760 60 {lab=GND}
N 680 -40 620 -40 {lab=en_n}
N 620 -40 620 -30 {lab=en_n}
N 620 30 620 60 {lab=GND}
C {devices/vsource.sym} 0 0 0 0 {name=Vhbm value="PWL(0 0 10n 2000)" savecurrent=false}
C {devices/gnd.sym} 0 60 0 0 {name=l1 lab=GND}
C {devices/capa.sym} 60 -120 1 0 {name=Chbm
m=1
value=100p
footprint=1206
device="ceramic capacitor"}
C {devices/res.sym} 180 -120 1 0 {name=Rhbm
value=1.5k
footprint=1206
device=resistor
m=1}
C {devices/ind.sym} 300 -120 1 0 {name=Lpkg
m=1
value=2n
footprint=1206
device=inductor}
C {devices/res.sym} 420 -120 1 0 {name=Rbus
value=0.1
footprint=1206
device=resistor
m=1}
C {devices/capa.sym} 500 -60 0 0 {name=Cload
m=1
value=100p
footprint=1206
device="ceramic capacitor"}
C {devices/gnd.sym} 500 0 0 0 {name=l2 lab=GND}
C {lois_clamp.sym} 760 -40 0 0 {name=x1}
C {devices/gnd.sym} 760 60 0 0 {name=l3 lab=GND}
C {devices/res.sym} 620 0 0 0 {name=Ren
value=10k
footprint=1206
device=resistor
m=1}
C {devices/gnd.sym} 620 60 0 0 {name=l4 lab=GND}
C {devices/lab_pin.sym} 30 -120 0 0 {name=p1 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 150 -120 0 0 {name=p2 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 270 -120 0 0 {name=p3 sig_type=std_logic lab=npkg}
C {devices/lab_pin.sym} 390 -120 0 0 {name=p4 sig_type=std_logic lab=nbus}
C {devices/lab_pin.sym} 760 -120 0 0 {name=p5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -40 0 0 {name=p6 sig_type=std_logic lab=en_n}
C {devices/code_shown.sym} -120 160 0 0 {name=HBM only_toplevel=true
format="tcleval( @value )"
value="
* the kit's models at tt, as in the corner header that signoff writes
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.temp 27
* the leaves, extracted (make extracted); the symbol brings spice/lois_clamp.spice
.include [file normalize [xschem get current_dirname]/../../build/merged/lois_rc.spice]
.include [file normalize [xschem get current_dirname]/../../build/merged/lois_fci.spice]
.include [file normalize [xschem get current_dirname]/../../build/merged/lois_drv.spice]
.include [file normalize [xschem get current_dirname]/../../build/merged/lois_keep.spice]
.include [file normalize [xschem get current_dirname]/../../build/merged/lois_bigfet.spice]
.option method=gear reltol=1e-4
.tran 10n 10u uic
.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1
run
meas tran peak_v max v(vdd)
print peak_v
.endc
"}
