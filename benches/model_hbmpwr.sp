* LOIS model: 2 kV HBM onto the powered rail on the Verilog-A model (model_hbmpwr)
* The deck of benches/hbmpwr.sp with the clamp replaced by the fitted model (model/lois_clamp.va,
* parameters in lois_clamp_params.inc, written by model/run.py in this run's folder): the hbm
* network onto a rail fed at 1.32 V through 10 Ohm from a one-way source that cannot sink (vs ramps
* from 0 V to 1.32 V in 10 us), every node settled for 30 us, the zap's edge at 40 us. Every node
* starts at 0 V (uic).
* The BigFET's drain current is the current in the model's drain strap,
* (v(vdd) - v(n1#dx)) / rs_d (the model's own parameter), as i(xbf:d) is the transistors' current
* into their drain strap: both carry the channel and the drain's capacitances alike.
*   peak_v       the rail's peak from the zap to the run's end
*   id_after_ua  the BigFET's drain current 10 us after the zap
.include lois_clamp_params.inc

Vs    ns   0    PWL(0 0 10u 1.32)
* one way: (x + sqrt(x^2 + e^2))/2 with x the current that 10 Ohm would carry, e = 10 uA
Bsup  0    vdd  I = 0.5 * ((v(ns) - v(vdd)) / 10 + sqrt(((v(ns) - v(vdd)) / 10)^2 + 1e-10))

Vhbm  nz   0    PWL(0 0 40u 0 40.01u 2000)
Chbm  nz   nc   100p
Rhbm  nc   npkg 1.5k
Lpkg  npkg nbus 2n
Rbus  nbus vdd  0.1
Cload vdd  0    100p

* en_n tied low through a resistor: the clamp is armed
Ren   en_n 0 10k

N1 vdd 0 en_n lois_clamp_fit

.tran 10n 50.5u uic

.control
set num_threads=1
run
let t_zap = 40u
let t_after = 50u
let rail = v(vdd)
let id = (v(vdd) - v(n1#dx)) / @lois_clamp_fit[rs_d]
meas tran peak_v max rail from=$&t_zap to=50.5u
meas tran id_after find id at=$&t_after
let id_after_ua = id_after * 1e6
print peak_v id_after_ua
.endc
.end
