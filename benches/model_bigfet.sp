* LOIS model fit: the BigFET's I-V, gate charge and drain capacitance (model_bigfet)
* The clamp transistor alone (lois_bigfet, every finger), source at 0 V. Tables for model/fit.py:
*   bigfet_out_VG, bigfet_tr_VD   drain current (columns vgs, vds, id): the drain swept 0 to 4.5 V
*                    in 50 mV steps at gate voltages from 0.2 to 4 V, and the gate swept 0 to 4 V at
*                    0.05, 0.5, 1.32 and 2.5 V on the drain (the subthreshold slope and the
*                    threshold, down to 0 V on the gate; 1.32 V is the power-on rail)
*   bigfet_diag      gate and drain tied, 0 to 4.5 V in 50 mV steps: the plateau of a zap, where
*                    the driver holds g within millivolts of the rail and the BigFET is a diode
*   bigfet_cg.dat    Cgg against the gate voltage, drain and source at 0 V (the gate charge)
*   bigfet_cd.dat    Cdd and Cgd against the drain voltage, gate at 0 V (junction and overlap)
* Capacitances by an AC run at 1 MHz at each bias: C = Im(I) / (2 pi f).
* DC and small-signal only: no self-heating or snapback is modelled.

Vd d 0 0
Vg g 0 0 ac 0

xbf d g 0 lois_bigfet

.control
set num_threads=1
set wr_singlescale
setplot new
set resplot = $curplot
set vdlist = ( 0.05 0.5 1.32 2.5 )
set vglist = ( 0.2 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.2 1.4 1.7 2.0 2.5 3.0 3.5 4.0 )
* ---- output curves: a DC sweep of the drain per gate voltage, one table per sweep
foreach vgv $vglist
  alter vg dc = $vgv
  dc vd 0 4.5 0.05
  let id = -i(vd)
  let vgs = v(d) * 0 + $vgv
  let vds = v(d)
  wrdata bigfet_out_$vgv vgs vds id
  destroy $curplot
end
* ---- transfer curves: a DC sweep of the gate per drain voltage
foreach vdv $vdlist
  alter vd dc = $vdv
  dc vg 0 4 0.02
  let id = -i(vd)
  let vgs = v(g)
  let vds = v(g) * 0 + $vdv
  wrdata bigfet_tr_$vdv vgs vds id
  destroy $curplot
end
* ---- the diagonal, gate and drain tied: an operating point a bias
let ndg = 91
let vdg = vector(ndg) * 0.05
let iddg = vector(ndg) * 0
let k = 0
while k < ndg
  let vb = vdg[k]
  set vbs = "$&vb"
  alter vd dc = $vbs
  alter vg dc = $vbs
  op
  let ix = -i(vd)
  set ixs = "$&ix"
  destroy $curplot
  setplot $resplot
  let iddg[k] = $ixs
  let k = k + 1
end
setscale vdg
wrdata bigfet_diag iddg
set freq = 1e6
* ---- Cgg against the gate voltage, drain and source at 0 V
alter vd dc = 0
alter vd ac = 0
alter vg ac = 1
let nb = 41
let vbias = vector(nb) * 0.1 - 0.5
let cg = vector(nb) * 0
let k = 0
while k < nb
  let vb = vbias[k]
  set vbs = "$&vb"
  alter vg dc = $vbs
  ac lin 1 $freq $freq
  let cx = imag(-i(vg)) / (2 * pi * $freq)
  set cs = "$&cx"
  destroy $curplot
  setplot $resplot
  let cg[k] = $cs
  let k = k + 1
end
setscale vbias
wrdata bigfet_cg.dat cg
* ---- Cdd and Cgd against the drain voltage, gate at 0 V
alter vg dc = 0
alter vg ac = 0
alter vd ac = 1
let nd = 21
let vdb = vector(nd) * 0.2
let cdd = vector(nd) * 0
let cgd = vector(nd) * 0
let k = 0
while k < nd
  let vb = vdb[k]
  set vbs = "$&vb"
  alter vd dc = $vbs
  ac lin 1 $freq $freq
  let cx = imag(-i(vd)) / (2 * pi * $freq)
  let cy = imag(i(vg)) / (2 * pi * $freq)
  set cs = "$&cx"
  set cys = "$&cy"
  destroy $curplot
  setplot $resplot
  let cdd[k] = $cs
  let cgd[k] = $cys
  let k = k + 1
end
setscale vdb
wrdata bigfet_cd.dat cdd cgd
echo "model_bigfet: tables written"
.endc
.end
