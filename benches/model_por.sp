* LOIS model: a power-on ramp to 1.32 V on the Verilog-A model (model_por)
* The same circuit as the por bench (benches/por.sp): a linear ramp from 0 V to 1.32 V in ramp_us
* through 10 Ohm into 100 pF of core load, then held; every node starts at 0 V (uic). The clamp is
* model/lois_clamp.va with the parameters fitted at the corner (lois_clamp_params.inc, beside this
* deck, written by model/run.py). The BigFET's drain current is the current in the model's drain
* strap, (v(vdd) - v(n1#dx)) / rs_d (the model's own parameter), which carries its channel and its drain junction alike.
* Prints id_peak_ua, iclamp_peak_ua (the whole clamp's current from the rail), g_peak_v, trig_peak_v.

.include lois_clamp_params.inc
.param ramp_us = 10
Vsup  nsup 0 PWL(0 0 {ramp_us * 1u} 1.32)
Rsup  nsup vdd 10
Cload vdd 0 100p
Ren   en_n 0 10k

Vm    vdd vclamp 0
N1 vclamp 0 en_n lois_clamp_fit

.tran {ramp_us * 2n} {ramp_us * 1u + 10u} uic

.control
set num_threads=1
run
let id = (v(vclamp) - v(n1#dx)) / @lois_clamp_fit[rs_d]
meas tran id_peak max id
meas tran iclamp_peak max i(vm)
meas tran g_peak_v max v(n1#g)
meas tran trig_peak_v max v(n1#trig)
let id_peak_ua = id_peak * 1e6
let iclamp_peak_ua = iclamp_peak * 1e6
print id_peak_ua iclamp_peak_ua g_peak_v trig_peak_v
.endc
.end
