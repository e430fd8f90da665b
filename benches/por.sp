* LOIS: 10 us power-on ramp to 1.32 V (por)
* Linear ramp from 0 V to 1.32 V in 10 us through 10 Ohm into 100 pF of core load, then 10 us
* held. Every node starts at 0 V (uic): the feedback latch must resolve off. The BigFET's drain
* current is its terminal current (.probe on the top-level instance); waves.py takes the peaks
* of it, of trig and of g over the whole run.
.include ../spice/lois_clamp.spice

Vsup  nsup 0 PWL(0 0 10u 1.32)
Rsup  nsup vdd 10
Cload vdd 0 100p
Ren   en_n 0 10k

xtrig vdd g en_n 0 lois_trigger
xbf   vdd g 0 lois_bigfet
.probe i(xbf)

.tran 5n 20u uic

.control
set num_threads=1
run
let id = i(xbf:d)
let trig = v(xtrig.trig)
let gate = v(g)
set wr_singlescale
set wr_vecnames
wrdata por.dat id trig gate
.endc
.end
