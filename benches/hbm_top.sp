* LOIS: 2 kV HBM zap into the unpowered rail, on the whole drawn macro (hbm_top)
* The hbm bench's network (benches/hbm.sp): a 2 kV source with a 10 ns edge behind 100 pF and
* 1.5 kOhm, 2 nH and 0.1 Ohm of package and bus into the core node with 100 pF; every node from
* 0 V (uic), 10 us. The clamp is lois_clamp as signoff/lois_clamp.toml gives it: the top cell's
* flat extraction (every leaf and the wiring between them, capacitance only). The ESD path's
* metal, which that extraction cannot see, stands at the pins: the BigFET's drain and source
* straps as layout/lois_bigfet.tcl prints them (the top cell adds none: its pins lie on the
* spines; tests/test_strap_res.py holds these two values to the printed line). g's route and gate
* bus (1.05 ohm, layout/lois_clamp.tcl) cannot be put in series inside a flat netlist and are left
* out here; the HBM decks of signoff/lois.toml carry them.

.param hbm_kv = 2
Vhbm  nz   0    PWL(0 0 10n {hbm_kv * 1000})
Chbm  nz   nc   100p
Rhbm  nc   npkg 1.5k
Lpkg  npkg nbus 2n
Rbus  nbus vdd  0.1
Cload vdd  0    100p

* en_n tied low through a resistor: the clamp is armed
Ren   en_n 0 10k

rstrap_d vdd  vddp 0.0524
Vid      vddp vddm 0
xclamp   vddm vssp en_n lois_clamp
rstrap_s vssp 0    0.0522

.tran 10n 10u uic

.control
set num_threads=1
run
meas tran peak_v max v(vdd)
meas tran clamp_a max i(vid)
print peak_v clamp_a
.endc
.end
