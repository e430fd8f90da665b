* LOIS: 0.5 V, 10 ns step on a rail powered at 1.32 V (step)
* The rail ramps from 0 V to 1.32 V in 10 us through 10 Ohm into 100 pF of core load, settles
* for 30 us, then steps by +0.5 V with a 10 ns edge at 40 us and holds. The run lasts 35 us past
* the step. waves.py reads the gate: release_us is the last time g >= 0.1 V less the step's time
* (0 if never), so a release followed by a re-fire still counts as on.
.include ../spice/lois_clamp.spice

Vsup  nsup 0 PWL(0 0 10u 1.32 40u 1.32 40.01u 1.82)
Rsup  nsup vdd 10
Cload vdd 0 100p
Ren   en_n 0 10k

xtrig vdd g en_n 0 lois_trigger
xbf   vdd g 0 lois_bigfet

.tran 100n 75u uic

.control
set num_threads=1
run
let gate = v(g)
set wr_singlescale
set wr_vecnames
wrdata step.dat gate
.endc
.end
