* LOIS: INV_A's trip in lois_fci, the cell alone, its rail at {vdd}
* a is swept from 0 V to the rail in 1 mV steps; the trip is the a at which trig (INV_A's
* output) falls through half the rail. trig carries its real load: INV_FB's gates, CT and RT
* (about 1 MOhm to vss); b rests on INV_FB's output and MS's drain, s on RS. The trip sets how far a must
* charge through R before the on state ends, so it bounds the hold from below and, against
* the rail, the standby margin (a sits at the rail) from above.

Vdd vdd 0 {vdd}
Va  a   0 0

xfci vdd a trig b s 0 lois_fci

.dc Va 0 {vdd} 1m

.control
set num_threads=1
run
let rail = v(vdd)[0]
let h = rail / 2
set hs = "$&h"
meas dc trip_v find v(a) when v(trig)=$hs fall=1
let trip_frac = trip_v / rail
print trip_v
print trip_frac
.endc
.end
