* LOIS: a supply glitch on the powered rail (glitch)
* The rail ramps from 0 V to 1.32 V in 10 us through 10 Ohm into 100 pF of core load and settles
* for 30 us; at 40 us the source rises by glitch_v with a 1 ns edge, stays there for 100 ns and
* falls back with a 1 ns edge (the glitch ends at 40.102 us). 1.32 V, the top of the supply, at
* every corner's process and temperature (R37). Every node starts at 0 V (uic).
*   rail_min_v  the rail's lowest value from the glitch's start to 10 us after its end (a clamp
*               that draws more than the source gives dips the rail inside the glitch, R39)
*   id_after_ua the BigFET's drain current 1 us after the glitch's end, as a magnitude (at the
*               cold corners the drain's leakage is a fraction of a pA and can read negative)
*   g_max_v     the BigFET gate's peak from the glitch's start to the run's end
*   ton_ns      the time that the BigFET's drain current stands above 1 mA (make glitch-sweep)
.include ../spice/lois_clamp.spice

* The glitch's height in V: 1.0 (glitch_sag) and 1.5 (glitch_sag_tall); make glitch-sweep sets
* 0.5 to 2.0 with --at glitch_v=.
.param glitch_v = 1.0
Vsup  nsup 0 PWL(0 0 10u 1.32 40u 1.32 40.001u {1.32 + glitch_v} 40.101u {1.32 + glitch_v}
+                40.102u 1.32)
Rsup  nsup vdd 10
Cload vdd 0 100p
Ren   en_n 0 10k

xtrig vdd g en_n 0 lois_trigger
* the BigFET with its ESD path's strap resistance and g's route in series (spice/lois_clamp.spice)
xbf   vdd g 0 lois_bigfet_esd
.probe i(xbf)

.tran 10n 50.2u uic

.control
set num_threads=1
run
let t_start = 40u
let t_end = 40.102u
let t_after = 41.102u
let t_stop = 50.102u
let rail = v(vdd)
let id = i(xbf:d)
meas tran rail_min_v min rail from=$&t_start to=$&t_stop
meas tran id_after find id at=$&t_after
meas tran g_max_v max v(g) from=$&t_start to=$&t_stop
* time above 1 mA: the integral of a 0/1 flag over the run after the glitch's start
let on1ma = id ge 1m
meas tran ton integ on1ma from=$&t_start to=$&t_stop
let id_after_ua = abs(id_after) * 1e6
let ton_ns = ton * 1e9
print rail_min_v id_after_ua g_max_v ton_ns
.endc
.end
