* LOIS model: two 2 kV HBM zaps 100 us apart on the Verilog-A model (model_hbm2)
* The deck of benches/hbm2.sp with the clamp replaced by the fitted model (model/lois_clamp.va,
* parameters in lois_clamp_params.inc, written by model/run.py in this run's folder): the same
* hbm network, every node at 0 V (uic), the second zap by superposition 100 us after the first.
* Prints peak1_v, rail_pre_v and peak2_v as hbm2 does; model/run.py prints them beside the
* transistors' own hbm2 run.
.include lois_clamp_params.inc

Vhbm  nz   0    PWL(0 0 10n 2000 100u 2000 100.01u 4000)
Chbm  nz   nc   100p
Rhbm  nc   npkg 1.5k
Lpkg  npkg nbus 2n
Rbus  nbus vdd  0.1
Cload vdd  0    100p

Ren   en_n 0 10k

N1 vdd 0 en_n lois_clamp_fit

.tran 10n 110u uic

.control
set num_threads=1
run
let rail = v(vdd)
meas tran peak1_v max rail from=0 to=100u
meas tran rail_pre_v find rail at=100u
meas tran peak2_v max rail from=100u to=110u
print peak1_v rail_pre_v peak2_v
.endc
.end
