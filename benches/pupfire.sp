* LOIS: the armed clamp on a fast power-up (pupfire)
* The rail rises from 0 V to 1.32 V in 5 ns through 10 Ohm into 100 pF, like a zap's edge;
* en_n is tied low through 10 kOhm (armed). The clamp fires and conducts until its RC time-out:
* the ramp that the enpup bench uses to show that en_n, driven high beforehand, keeps it off.
.include ../spice/lois_clamp.spice

Vsup  nsup 0 PWL(0 0 5n 1.32)
Rsup  nsup vdd 10
Cload vdd 0 100p
Ren   en_n 0 10k

xtrig vdd g en_n 0 lois_trigger
xbf   vdd g 0 lois_bigfet
.probe i(xbf)

.tran 50n 30u uic

.control
set num_threads=1
run
let id = i(xbf:d)
let gate = v(g)
* id_after_ma starts 50 ns after the edge, past the displacement current of the drain junction
meas tran id_pk max id
meas tran id_aft max id from=55n to=30u
let id_peak_ma = id_pk * 1e3
let id_after_ma = id_aft * 1e3
print id_peak_ma id_after_ma
set wr_singlescale
set wr_vecnames
wrdata step.dat gate
.endc
.end
