* LOIS: power-on ramp to 1.32 V (por), 10 us unless --at ramp_us= sets another
* Linear ramp from 0 V to 1.32 V in ramp_us through 10 Ohm into 100 pF of core load, then 10 us
* held. Every node starts at 0 V (uic): the feedback latch must resolve off. The BigFET's drain
* current and the trigger's supply current are terminal currents (.probe on the top-level
* instances); the deck takes the peaks of the drain current, of the whole clamp's current drawn
* from vdd (their sum), of trig and of g over the whole run.
.include ../spice/lois_clamp.spice

* The ramp time in us: 10 for every row; `make por-sweep` sets others with --at ramp_us=.
* The print step, which caps ngspice's internal step, is ramp_us / 500 (20n at 10 us: 15.572 uA at
* ff_hot against 15.602 uA at 2n, 0.2 %; ramp_us / 200 moved it 1.3 %), and not below 0.5n, so
* that a ramp under 0.1 us stays near 20,000 points (at 10 ns: within 0.6 % of 0.05n, a tenth of
* the CPU). 10 us held after the ramp covers the latch's release (latchon: 0.9 us
* at tt, 2.2 us worst), so a peak after the ramp is inside the run.
.param ramp_us = 10
Vsup  nsup 0 PWL(0 0 {ramp_us * 1u} 1.32)
Rsup  nsup vdd 10
Cload vdd 0 100p
Ren   en_n 0 10k

xtrig vdd g en_n 0 lois_trigger
xbf   vdd g 0 lois_bigfet
.probe i(xbf)
.probe i(xtrig)

.tran {max(ramp_us * 2n, 0.5n)} {ramp_us * 1u + 10u} uic

.control
set num_threads=1
run
* the largest value of each over the whole run (max, not max of abs: a negative spike of
* displacement current is not the worst case). Both terminal currents are positive into the
* instance, so their sum is the current that the clamp draws from vdd.
let iclamp = i(xbf:d) + i(xtrig:vdd)
meas tran id_peak max i(xbf:d)
meas tran iclamp_peak max iclamp
meas tran trig_peak_v max v(xtrig.trig)
meas tran g_peak_v max v(g)
let id_peak_ua = id_peak * 1e6
let iclamp_peak_ua = iclamp_peak * 1e6
print id_peak_ua iclamp_peak_ua trig_peak_v g_peak_v
.endc
.end
