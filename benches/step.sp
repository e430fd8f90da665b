* LOIS: 0.5 V, 10 ns step on a rail powered at 1.32 V (step)
* The rail ramps from 0 V to 1.32 V in 10 us through 10 Ohm into 100 pF of core load, settles
* for 30 us, then steps by +0.5 V with a 10 ns edge at 40 us and holds. The run lasts 35 us past
* the step. g_max_v is g's peak from the step to the run's end (the power-up before it is the por
* benches' to judge). The deck's release measure (the same lines in latchon and pupfire) takes the last time
* g >= 0.1 V, when ... fall=last, less the step's time (0 if never), so a release followed by a
* re-fire still counts as on.
.include ../spice/lois_clamp.spice

Vsup  nsup 0 PWL(0 0 10u 1.32 40u 1.32 40.01u 1.82)
Rsup  nsup vdd 10
Cload vdd 0 100p
Ren   en_n 0 10k

xtrig vdd g en_n 0 lois_trigger
xbf   vdd g 0 lois_bigfet

.tran 10n 75u uic

.control
set num_threads=1
run
* the step is at 40 us; the run ends 35 us after it
let t_step = 40u
let t_end = 75u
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
