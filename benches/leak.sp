* LOIS: standby current and Mcap voltage (leak)
* The rail ramps to {vdd} in 10 us through 10 Ohm and settles in transient (never from .op:
* a failed operating point would leave the latch metastable). The supply current is averaged
* over the last 20 us of 200 us; by then the 100 pF core load draws nothing. vcap_mv is the
* magnitude of a - b, the voltage across Mcap, at the end.
.include ../spice/lois_clamp.spice

Vsup  nsup 0 PWL(0 0 10u {vdd})
Rsup  nsup vdd 10
Cload vdd 0 100p
Ren   en_n 0 10k

xtrig vdd g en_n 0 lois_trigger
xbf   vdd g 0 lois_bigfet

.tran 50n 200u uic

.control
set num_threads=1
run
let isup = -i(Vsup)
let vcap = abs(v(xtrig.a) - v(xtrig.b))
meas tran i_avg avg isup from=180u to=200u
meas tran vcap_end find vcap at=200u
let i_na = i_avg * 1e9
let vcap_mv = vcap_end * 1e3
print i_na vcap_mv
.endc
.end
