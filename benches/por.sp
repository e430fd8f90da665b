* LOIS: 10 us power-on ramp to 1.32 V (por)
* Linear ramp from 0 V to 1.32 V in 10 us through 10 Ohm into 100 pF of core load, then 10 us
* held. Every node starts at 0 V (uic): the feedback latch must resolve off. The BigFET's drain
* current is its terminal current (.probe on the top-level instance); the deck takes the peaks
* of it, of trig and of g over the whole run.
.include ../spice/lois_clamp.spice

Vsup  nsup 0 PWL(0 0 10u 1.32)
Rsup  nsup vdd 10
Cload vdd 0 100p
Ren   en_n 0 10k

xtrig vdd g en_n 0 lois_trigger
xbf   vdd g 0 lois_bigfet
.probe i(xbf)

.tran 50n 20u uic

.control
set num_threads=1
run
* the largest value of each over the whole run (max, not max of abs: a negative spike of
* displacement current is not the worst case)
meas tran id_peak max i(xbf:d)
meas tran trig_peak_v max v(xtrig.trig)
meas tran g_peak_v max v(g)
let id_peak_ua = id_peak * 1e6
print id_peak_ua trig_peak_v g_peak_v
.endc
.end
