* LOIS: 2 kV HBM with en_n open (hbmopen)
* As the hbm bench, but en_n is left open with 0.3 pF to each rail, so the zap couples it to
* about half the rail. The filter (RF, CF) and the NMOS gated by g that holds dis at vss must
* keep the keeper off: the clamp must hold as with en_n tied low.
.include ../spice/lois_clamp.spice

Vhbm  nz   0    PWL(0 0 10n 2000)
Chbm  nz   nc   100p
Rhbm  nc   npkg 1.5k
Lpkg  npkg nbus 2n
Rbus  nbus vdd  0.1
Cload vdd  0    100p

* en_n open, as in a component HBM test: only its pad and wiring, 0.3 pF to each rail
Cenv  en_n vdd 0.3p
Cens  en_n 0   0.3p

xtrig vdd g en_n 0 lois_trigger
* the BigFET with its ESD path's strap resistance and g's route in series (spice/lois_clamp.spice)
xbf   vdd g 0 lois_bigfet_esd
.probe i(xbf)

.tran 10n 10u uic

.control
set num_threads=1
run
let rail = v(vdd)
let gate = v(g)
let vcap = abs(v(xtrig.a) - v(xtrig.b))
meas tran peak_v max rail
meas tran clamp_a max i(xbf:d)
meas tran vcap_max_v max vcap
meas tran enn_max_v max v(en_n)
print peak_v clamp_a vcap_max_v enn_max_v
set wr_singlescale
set wr_vecnames
wrdata hbm.dat rail gate
.endc
.end
