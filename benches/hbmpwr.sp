* LOIS: 2 kV HBM onto the powered rail (hbmpwr)
* The hbm network (a 2 kV source with a 10 ns edge behind 100 pF and 1.5 kOhm, 2 nH and 0.1 Ohm
* of package and bus into 100 pF of core load; the rail read at the core node) onto a rail fed at
* 1.32 V, the top of the supply, at every corner's process and temperature (R37), through 10 Ohm
* from a source that cannot sink, as an always-on regulator cannot (R36): a one-way source in the
* bench, outside the IP, that gives (vs - rail)/10 Ohm when the rail is under its voltage vs and
* nothing when it is over (smoothed over 10 uA so that the step is not a corner for the solver).
* vs ramps from 0 V to 1.32 V in 10 us; every node settles for 30 us; the zap's edge starts at
* 40 us. Every node starts at 0 V (uic).
*   peak_v       the rail's peak from the zap to the run's end
*   id_after_ua  the BigFET's drain current 10 us after the zap, as a magnitude (a fraction of a
*                pA at the cold corners, where it can read negative)
* benches/waves.py (hbm --start 40u) reads hbm.dat: the pulses, intervals of g at or above 0.5 V
* after the zap.
.include ../spice/lois_clamp.spice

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

xtrig vdd g en_n 0 lois_trigger
* the BigFET with its ESD path's strap resistance and g's route in series (spice/lois_clamp.spice)
xbf   vdd g 0 lois_bigfet_esd
.probe i(xbf)

.tran 10n 50.5u uic

.control
set num_threads=1
run
let t_zap = 40u
let t_after = 50u
let rail = v(vdd)
let gate = v(g)
meas tran peak_v max rail from=$&t_zap to=50.5u
meas tran id_after find i(xbf:d) at=$&t_after
let id_after_ua = abs(id_after) * 1e6
print peak_v id_after_ua
set wr_singlescale
set wr_vecnames
wrdata hbm.dat rail gate
.endc
.end
