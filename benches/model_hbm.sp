* LOIS model: 2 kV and 3 kV HBM zaps into the unpowered rail on the Verilog-A model (model_hbm)
* The same network and run as the hbm bench (benches/hbm.sp): a source with a 10 ns edge behind
* 100 pF and 1.5 kOhm, then 2 nH and 0.1 Ohm into the core node with 100 pF; the rail is read at
* the core node; every node starts at 0 V (uic); 10 us. The clamp is model/lois_clamp.va with the
* parameters that model/run.py fitted at this corner (lois_clamp_params.inc, beside this deck).
* Prints peak_v_2kv and peak_v_3kv; writes model_hbm_2kv.dat (time, rail, gate) for the comparison.

.include lois_clamp_params.inc
.param hbm_kv = 2
Vhbm  nz   0    PWL(0 0 10n {hbm_kv * 1000})
Chbm  nz   nc   100p
Rhbm  nc   npkg 1.5k
Lpkg  npkg nbus 2n
Rbus  nbus vdd  0.1
Cload vdd  0    100p

* en_n tied low through a resistor: the clamp is armed
Ren   en_n 0 10k

N1 vdd 0 en_n lois_clamp_fit

.tran 10n 10u uic

.control
set num_threads=1
run
let rail = v(vdd)
let gate = v(n1#g)
meas tran peak_v_2kv max rail
set p2 = "$&peak_v_2kv"
set wr_singlescale
set wr_vecnames
wrdata model_hbm_2kv.dat rail gate
alterparam hbm_kv = 3
reset
run
meas tran peak_v_3kv max v(vdd)
let peak_v_2kv = $p2
print peak_v_2kv peak_v_3kv
.endc
.end
