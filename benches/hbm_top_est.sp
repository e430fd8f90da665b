* LOIS: 2 kV HBM on the estimated macro, set up as hbm_top sets up the drawn one (hbm_top_est)
* benches/hbm_top.sp's network and probes, with the clamp built from spice/lois_clamp.spice's
* parts instead of the top cell's flat extraction: the trigger (the leaves extracted one by one,
* the wire loads between them estimated) and the BigFET. As in hbm_top, the ESD path's metal
* stands at the pins, so that the trigger sees the rail after the straps, and g's route is left
* out: the two benches differ only in the wiring between leaves, estimated here and extracted
* there, and in the leaves' merged fingers (`make top-agree`, doc/top_agree.md).
.include ../spice/lois_clamp.spice

.param hbm_kv = 2
Vhbm  nz   0    PWL(0 0 10n {hbm_kv * 1000})
Chbm  nz   nc   100p
Rhbm  nc   npkg 1.5k
Lpkg  npkg nbus 2n
Rbus  nbus vdd  0.1
Cload vdd  0    100p

Ren   en_n 0 10k

rstrap_d vdd  vddp 0.0524
Vid      vddp vddm 0
xtrig    vddm g en_n vssp lois_trigger
xbf      vddm g vssp     lois_bigfet
rstrap_s vssp 0    0.0522

.tran 10n 10u uic

.control
set num_threads=1
run
meas tran peak_v max v(vdd)
meas tran clamp_a max i(vid)
print peak_v clamp_a
.endc
.end
