* LOIS: g's rise into the BigFET's gate, lois_drv alone on a rail at {vdd}
* b steps from the rail to 0 with a 1 ns edge at 2 ns; the figure is the time from b's
* crossing of half the rail to g's crossing of 90 % of it. The load is the BigFET itself,
* the twelve devices of lois_bigfet (600 fingers of 10 um at 0.45 um) written out here, with
* their drains on the rail as in the clamp (so Cgd counts as it does there), plus 0.5 pF,
* the budget of g's route between the driver and the BigFET.

Vdd vdd 0 {vdd}
Vb  b   0 PWL(0 {vdd} 2n {vdd} 3n 0)

xdrv vdd b g 0 lois_drv

* the BigFET's gate load
XM1  vdd g 0 0 sg13_hv_nmos w=500e-6 l=0.45e-6 ng=50 m=1
XM2  vdd g 0 0 sg13_hv_nmos w=500e-6 l=0.45e-6 ng=50 m=1
XM3  vdd g 0 0 sg13_hv_nmos w=500e-6 l=0.45e-6 ng=50 m=1
XM4  vdd g 0 0 sg13_hv_nmos w=500e-6 l=0.45e-6 ng=50 m=1
XM5  vdd g 0 0 sg13_hv_nmos w=500e-6 l=0.45e-6 ng=50 m=1
XM6  vdd g 0 0 sg13_hv_nmos w=500e-6 l=0.45e-6 ng=50 m=1
XM7  vdd g 0 0 sg13_hv_nmos w=500e-6 l=0.45e-6 ng=50 m=1
XM8  vdd g 0 0 sg13_hv_nmos w=500e-6 l=0.45e-6 ng=50 m=1
XM9  vdd g 0 0 sg13_hv_nmos w=500e-6 l=0.45e-6 ng=50 m=1
XM10 vdd g 0 0 sg13_hv_nmos w=500e-6 l=0.45e-6 ng=50 m=1
XM11 vdd g 0 0 sg13_hv_nmos w=500e-6 l=0.45e-6 ng=50 m=1
XM12 vdd g 0 0 sg13_hv_nmos w=500e-6 l=0.45e-6 ng=50 m=1
Croute g 0 0.5p

.tran 5p 30n

.control
set num_threads=1
run
let rail = v(vdd)[0]
let h = rail / 2
let h9 = 0.9 * rail
set hs = "$&h"
set h9s = "$&h9"
meas tran t_rise trig v(b) val=$hs fall=1 targ v(g) val=$h9s rise=1
let rise_ns = t_rise * 1e9
print rise_ns
.endc
.end
