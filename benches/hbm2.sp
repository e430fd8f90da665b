* LOIS: two 2 kV HBM zaps 100 us apart into the unpowered rail (hbm2)
* The hbm network (a 2 kV source with a 10 ns edge behind 100 pF and 1.5 kOhm, 2 nH and 0.1 Ohm
* of package and bus into 100 pF of core load; the rail read at the core node). Every IP node
* starts at 0 V (uic). The second zap comes by superposition: 100 us after the first the source
* steps another 2 kV with the same 10 ns edge, so the second zap meets every node where the first
* left it, the rail's residual included. peak1_v is the rail's peak over the first 100 us,
* rail_pre_v the rail just before the second edge, peak2_v the peak over the 10 us after it.
.include ../spice/lois_clamp.spice

Vhbm  nz   0    PWL(0 0 10n 2000 100u 2000 100.01u 4000)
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
