* LOIS: the feedback latch forced on, on a powered rail (latchon)
* The rail stands at 1.32 V through 10 Ohm from the start; the loop is set in its on state by
* initial conditions (uic): trig and g at the rail, a and b at 0 V. The only DC path of the loop
* sets a = vdd through R, so the on state must time out: g falls below 0.1 V well within 10 us.
* waves.py reads the gate from 10 ns on: release_us is the last time g >= 0.1 V after that.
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
let gate = v(g)
set wr_singlescale
set wr_vecnames
wrdata step.dat gate
.endc
.end
