* LOIS model: one HBM zap at hbm_kv on the Verilog-A model, for the records (model_zap)
* The hbm bench's network and run (benches/hbm.sp) with the clamp as model/lois_clamp.va and the
* parameters fitted at the corner (lois_clamp_params.inc beside this deck, from the model bench).
* `make records` (scripts/records.tcl) sets hbm_kv from 0.5 to 4. Prints peak_v, clamp_a (the
* BigFET's peak drain current, in the model's drain strap) and on_ns (gate above 0.5 V).

.include lois_clamp_params.inc
.param hbm_kv = 2
Vhbm  nz   0    PWL(0 0 10n {hbm_kv * 1000})
Chbm  nz   nc   100p
Rhbm  nc   npkg 1.5k
Lpkg  npkg nbus 2n
Rbus  nbus vdd  0.1
Cload vdd  0    100p
Ren   en_n 0 10k

N1 vdd 0 en_n lois_clamp_fit

.tran 10n 10u uic

.control
set num_threads=1
run
meas tran peak_v max v(vdd)
let id = (v(vdd) - v(n1#dx)) / @lois_clamp_fit[rs_d]
meas tran clamp_a max id
meas tran t_off when v(n1#g)=0.5 fall=last
meas tran t_on when v(n1#g)=0.5 rise=1
let on_ns = (t_off - t_on) * 1e9
print peak_v clamp_a on_ns
.endc
.end
