* LOIS: 2 kV HBM zap into the unpowered rail (hbm)
* HBM network: a 2 kV source with a 10 ns edge behind 100 pF and 1.5 kOhm, which is, by
* superposition, the charged 100 pF released with a 10 ns edge. Package and bus: 2 nH and
* 0.1 Ohm into the core node with 100 pF of core load; the rail is read at the core node.
* Every IP node starts at 0 V (uic). The run lasts 10 us: peak_v is taken over the whole run, so
* a release before the zap's charge is spent shows as a late rise. At ss_cold the gate decays slowly
* once the rail has collapsed to about 0.5 V; 10 us lets it pass below 0.5 V inside the run.
.include ../spice/lois_clamp.spice

* The zap's charge voltage in kV: 2 for every row; `make hbm-kv` sets 3 and 4 with --at hbm_kv=.
.param hbm_kv = 2
Vhbm  nz   0    PWL(0 0 10n {hbm_kv * 1000})
Chbm  nz   nc   100p
Rhbm  nc   npkg 1.5k
Lpkg  npkg nbus 2n
Rbus  nbus vdd  0.1
Cload vdd  0    100p

* en_n tied low through a resistor: the clamp is armed
Ren   en_n 0 10k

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
* Turn-on tracking through the 10 ns edge: once the rail passes 1.2 V, g should stay within
* 0.3 V of it (g_track_min_v = least g - rail from then to 10 ns), and the rail at most 2.5 V
* (rail_edge_max_v, the peak over the first 10 ns).
meas tran rail_edge_max_v max rail from=0 to=10n
meas tran t_rail_1v2 when rail=1.2 rise=1
let inwin = (time ge t_rail_1v2) * (time le 10n)
let gtrack = gate - rail + 100 * (1 - inwin)
meas tran g_track_min_v min gtrack
print peak_v clamp_a vcap_max_v rail_edge_max_v g_track_min_v
set wr_singlescale
set wr_vecnames
wrdata hbm.dat rail gate
.endc
.end
