* LOIS: the feedback latch forced on, on a powered rail (latchon)
* The rail stands at 1.32 V through 10 Ohm from the start; the loop is set in its on state by
* initial conditions (uic): trig and g at the rail, a and b at 0 V. The only DC path of the loop
* sets a = vdd through R, so the on state must time out: g falls below 0.1 V well within 10 us.
* The deck's release measure reads the gate from 10 ns on: release_us is the last time g >= 0.1 V.
.include ../spice/lois_clamp.spice

Vsup  nsup 0 1.32
Rsup  nsup vdd 10
Cload vdd 0 100p
Ren   en_n 0 10k

xtrig vdd g en_n 0 lois_trigger
xbf   vdd g 0 lois_bigfet

.ic v(vdd)=1.32 v(g)=1.32 v(xtrig.trig)=1.32 v(xtrig.a)=0 v(xtrig.b)=0
.tran 100n 40u uic

.control
set num_threads=1
run
* the latch is forced on from t = 0; 10 ns gives the rail's source its first step
let t_step = 10n
let t_end = 40u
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
