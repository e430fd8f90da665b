* LOIS: en_n held high through a fast power-up (enpup)
* The tester's order: en_n is driven to 1.32 V from its own source (not fed by vdd) through
* 10 kOhm, with a 10 ns edge at 0; 1 us later the rail rises from 0 V to 1.32 V in 5 ns through
* 10 Ohm into 100 pF, the ramp that fires the armed clamp (pupfire). The keeper must hold trig
* and g at vss: the clamp draws no current. Rule stated in the datasheet: en_n high at least
* 1 us before vdd rises (the en_n filter settles in about 20 ns). en_high_ua is the current that
* the en_n source delivers once the rail is up (the average over the last 10 us): the datasheet's
* en_n current when driven high, through RF and RPD to vss.
.include ../spice/lois_clamp.spice

Vsup  nsup 0 PWL(0 0 1u 0 1.005u 1.32)
Rsup  nsup vdd 10
Cload vdd 0 100p
Ven   nen 0 PWL(0 0 10n 1.32)
Ren   nen en_n 10k

xtrig vdd g en_n 0 lois_trigger
xbf   vdd g 0 lois_bigfet
.probe i(xbf)

.tran 5n 21u uic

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
let ien = -i(ven)
meas tran ien_avg avg ien from=11u to=21u
let en_high_ua = ien_avg * 1e6
print id_peak_ua id_after_ua trig_peak_v g_peak_v en_high_ua
.endc
.end
