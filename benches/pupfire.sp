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
* the power-up's edge ends at 5 ns
let t_step = 5n
let t_end = 30u
* ---- release: the last time g is at or above 0.1 V after t_step, less t_step; 0 if g never
* gets there; a gate still at or above 0.1 V at the run's end reads as on for the rest of the run
meas tran g_max_v max v(g) from=$&t_step to=$&t_end
let g_end_v = v(g)[length(v(g)) - 1]
if g_end_v >= 0.1
  let release_us = (t_end - t_step) * 1e6
else
  if g_max_v >= 0.1
    meas tran t_last when v(g)=0.1 fall=last from=$&t_step
    let release_us = (t_last - t_step) * 1e6
  else
    let release_us = 0
  end
end
print release_us g_max_v
* ---- end of release
.endc
.end
