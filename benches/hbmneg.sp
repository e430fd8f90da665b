* LOIS: a -2 kV HBM zap into the unpowered rail (hbmneg)
* The hbm network at -2 kV: the source falls to -2 kV with a 10 ns edge behind 100 pF and
* 1.5 kOhm, then 2 nH and 0.1 Ohm into the core node with 100 pF. The BigFET's drain junction and
* every n+ and n-well on the rail conduct forward, and the BigFET's channel conducts in reverse
* (vss its drain) as far as MGN holds g near vss. Every IP node starts at 0 V (uic); the run lasts
* 10 us. peak_neg_v is the rail's lowest value over the whole run (at least -3.3 V);
* vcap_max_v is the largest |a - b| across Mcap's lv oxide (at most 1.5 V).
.include ../spice/lois_clamp.spice

Vhbm  nz   0    PWL(0 0 10n -2000)
Chbm  nz   nc   100p
Rhbm  nc   npkg 1.5k
Lpkg  npkg nbus 2n
Rbus  nbus vdd  0.1
Cload vdd  0    100p

* en_n tied low through a resistor: the clamp is armed
Ren   en_n 0 10k

xtrig vdd g en_n 0 lois_trigger
* the BigFET with its ESD path's strap resistance and g's route in series (spice/lois_clamp.spice)
xbf   vdd g 0 lois_bigfet_esd

.tran 10n 10u uic

.control
set num_threads=1
run
let rail = v(vdd)
let vcap = abs(v(xtrig.a) - v(xtrig.b))
meas tran peak_neg_v min rail
meas tran vcap_max_v max vcap
print peak_neg_v vcap_max_v
.endc
.end
