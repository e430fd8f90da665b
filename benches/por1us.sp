* LOIS: 1 us power-on ramp to 1.32 V (por1us)
* Linear ramp from 0 V to 1.32 V in 1 us through 10 Ohm into 100 pF of core load, then 10 us
* held. Every node starts at 0 V (uic): the feedback latch must resolve off. The BigFET's drain
* current is its terminal current (.probe on the top-level instance); the deck takes the peaks
* of it, of trig and of g over the whole run.
*   b_share        b's share of the rail, v(b)/v(vdd), at the time of g's peak: MPD's gate is b,
*                  so this is what keeps the driver off on the ramp (R41)
*   trig_at_gpk_v  trig at the time of g's peak
.include ../spice/lois_clamp.spice

Vsup  nsup 0 PWL(0 0 1u 1.32)
Rsup  nsup vdd 10
Cload vdd 0 100p
Ren   en_n 0 10k

xtrig vdd g en_n 0 lois_trigger
xbf   vdd g 0 lois_bigfet
.probe i(xbf)

.tran 5n 11u uic

.control
set num_threads=1
run
* the largest value of each over the whole run (max, not max of abs: a negative spike of
* displacement current is not the worst case)
meas tran id_peak max i(xbf:d)
meas tran trig_peak_v max v(xtrig.trig)
meas tran g_peak_v max v(g)
* b and trig when g peaks (b is the driver's input, a port of lois_trigger's leaves)
meas tran t_gpk max_at v(g)
meas tran b_at_gpk_v find v(xtrig.b) at=$&t_gpk
meas tran vdd_at_gpk_v find v(vdd) at=$&t_gpk
meas tran trig_at_gpk_v find v(xtrig.trig) at=$&t_gpk
let id_peak_ua = id_peak * 1e6
let b_share = b_at_gpk_v / vdd_at_gpk_v
print id_peak_ua trig_peak_v g_peak_v b_share trig_at_gpk_v
.endc
.end
