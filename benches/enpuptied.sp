* LOIS: en_n held high through a fast power-up (enpuptied)
* The order that the datasheet forbids: en_n tied to vdd through 10 kOhm, so it rises with
* the rail. The rail rises from 0 V to 1.32 V in 5 ns through
* 10 Ohm into 100 pF, the ramp that fires the armed clamp (pupfire). The keeper must hold trig
* and g at vss only if dis rises before the clamp fires: this run shows whether it does.
.include ../spice/lois_clamp.spice

Vsup  nsup 0 PWL(0 0 1u 0 1.005u 1.32)
Rsup  nsup vdd 10
Cload vdd 0 100p
Ren   vdd en_n 10k

xtrig vdd g en_n 0 lois_trigger
xbf   vdd g 0 lois_bigfet
.probe i(xbf)

.tran 50n 21u uic

.control
set num_threads=1
run
let id = i(xbf:d)
* id_peak_ua takes the whole run, so it holds the displacement current of the BigFET's drain
* junction during the 5 ns edge; id_after_ua starts 50 ns after the edge: channel current only.
meas tran id_pk max id
meas tran id_aft max id from=1.055u to=21u
meas tran trig_peak_v max v(xtrig.trig)
meas tran g_peak_v max v(g)
let id_peak_ua = id_pk * 1e6
let id_after_ua = id_aft * 1e6
print id_peak_ua id_after_ua trig_peak_v g_peak_v
.endc
.end
