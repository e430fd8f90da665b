* LOIS lois_keep: the keeper's pull-down current with dis high
* en_n is driven to {vdd} with a 10 ns edge and settles through the RF-CF filter (RF about
* 20 kOhm, CF about 0.5 pF, RPD about 200 kOhm to vss): dis settles near 0.91 x {vdd} in well
* under 1 us, and is read at the end (dis_v).
* g is held at 0.3 V by a source, as a keeper lets g rise a little under the driver's pull-up.
* At 1.2 V MNG (gate g) would pull dis down to about 0.15 V and turn the keeper off, as it must
* during a zap; at 0.3 V dis stays where en_n sets it. trig is held at 0.3 V the same way.
* i_pull_ua is MK1's current out of g at 2 us, read from the source that holds g; i_trig_ua is
* MK2's out of trig.

Ven  en_n 0 pwl(0 0 10n {vdd})
Vg   g    0 0.3
Vtr  trig 0 0.3
* s (the slope detector node, MK3 drain) held as trig is
Vs   s    0 0.3

xk g trig s en_n 0 lois_keep

.tran 10n 2u
.control
set num_threads=1
run
meas tran dis_v find v(xk.dis) at=2u
meas tran ig find i(vg) at=2u
meas tran itr find i(vtr) at=2u
let i_pull_ua = -ig * 1e6
let i_trig_ua = -itr * 1e6
print dis_v i_pull_ua i_trig_ua
.endc
.end
