* LOIS: 2 kV HBM with en_n driven high by an inverter on the zapped rail (hbminv)
* As the hbm bench, but en_n rises with the rail through an inverter whose input is at vss. The
* filter and the NMOS gated by g must keep the clamp on until the zap's charge is spent.
.include ../spice/lois_clamp.spice

Vhbm  nz   0    PWL(0 0 10n 2000)
Chbm  nz   nc   100p
Rhbm  nc   npkg 1.5k
Lpkg  npkg nbus 2n
Rbus  nbus vdd  0.1
Cload vdd  0    100p

* en_n driven by an inverter on the zapped rail, its input held at vss: its output follows the
* rail from the first nanosecond, the worst glitch that logic on the same rail can make.
* A small sg13_hv inverter, as a pad's level shifter would end in; 1 kOhm to vss on its input.
Rin   nin 0 1k
XMPI  en_n nin vdd vdd sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 m=1
XMNI  en_n nin 0 0 sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 m=1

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
