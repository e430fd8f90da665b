* LOIS model: one 2 kV HBM zap on the Verilog-A clamp with a committed card, no fit (example)
* Run from the project's root after `make model`:  ngspice -b model/example.sp
* The clamp is model/lois_clamp.va (build/model/lois_clamp.osdi) with the parameters fitted at tt
* (model/cards/lois_clamp_tt.mod). For another corner, include its card and set .temp to the
* temperature that the card's second line names: the model's subthreshold currents follow it.
* The zap is the hbm bench's network (benches/hbm.sp): a 2 kV source with a 10 ns edge behind
* 100 pF and 1.5 kOhm, then 2 nH and 0.1 Ohm of package and bus into the rail with 100 pF of core
* load; every node starts at 0 V (uic). Prints peak_v, the rail's peak.

.include cards/lois_clamp_tt.mod
.temp 27
.options method=gear reltol=1e-4

Vhbm  nz   0    PWL(0 0 10n 2000)
Chbm  nz   nc   100p
Rhbm  nc   npkg 1.5k
Lpkg  npkg nbus 2n
Rbus  nbus vdd  0.1
Cload vdd  0    100p

* en_n low through 10 kOhm: the clamp is armed (high disables it)
Ren   en_n 0 10k
N1    vdd  0 en_n lois_clamp_fit

.tran 10n 10u uic

.control
pre_osdi build/model/lois_clamp.osdi
set num_threads=1
run
meas tran peak_v max v(vdd)
print peak_v
.endc
.end
