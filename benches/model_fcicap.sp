* LOIS model fit: the capacitances of trig, b and s (model_fcicap)
* The feedback-control inverter cell alone (lois_fci), every node held by a source, AC at 1 MHz:
* C = Im(I) / (2 pi f), the current read in the driven node's source or, for a coupling, in the
* source of the node that receives it. Tables for model/fit.py:
*   fci_cb.dat   the capacitance on b against v(b), 0 to 3.5 V in 0.1 V steps, with the rail and
*                trig at 3.5 V and a at 0 V (a zap once trig is high: INV_FB's PMOS off, its NMOS
*                on; b carries the junctions and MS's drain)
*   fci_ctrig.dat the capacitance on trig against v(trig), 0 to 3.5 V in 0.1 V steps, with the rail
*                at 3.5 V, a, b and s at 0 V (CT's C-V: depletion while trig is low, inversion
*                once it is high, which is the hold)
*   (printed)    at the zap's early state (rail 2 V, trig 2 V, a and b at 0 V): c_trig_f, trig's
*                whole capacitance; c_trig_vdd_f, trig's coupling to the rail; c_b_vdd_f, b's
*                coupling to the rail; c_s_vdd_f, s's coupling to the rail (CS); c_s_f, s's
*                whole capacitance less CS (MS's gate, RS)

Vrail vdd  0 2   ac 0
Va    a    0 0   ac 0
Vt    trig 0 2   ac 0
Vb    b    0 0   ac 0
Vs    s    0 0   ac 0

xfci vdd a trig b s 0 lois_fci

.control
set num_threads=1
set wr_singlescale
set freq = 1e6
setplot new
set resplot = $curplot
* ---- b against its voltage
alter vrail dc = 3.5
alter vt dc = 3.5
alter vb ac = 1
let nb = 36
let vbias = vector(nb) * 0.1
let cb = vector(nb) * 0
let k = 0
while k < nb
  let vx = vbias[k]
  set vxs = "$&vx"
  alter vb dc = $vxs
  ac lin 1 $freq $freq
  let cx = imag(-i(vb)) / (2 * pi * $freq)
  set cs = "$&cx"
  destroy $curplot
  setplot $resplot
  let cb[k] = $cs
  let k = k + 1
end
setscale vbias
wrdata fci_cb.dat cb
alter vb ac = 0
alter vb dc = 0
* ---- trig against its voltage
alter vt ac = 1
let nt = 36
let vtbias = vector(nt) * 0.1
let ct = vector(nt) * 0
let k = 0
while k < nt
  let vx = vtbias[k]
  set vxs = "$&vx"
  alter vt dc = $vxs
  ac lin 1 $freq $freq
  let cx = imag(-i(vt)) / (2 * pi * $freq)
  set cs = "$&cx"
  destroy $curplot
  setplot $resplot
  let ct[k] = $cs
  let k = k + 1
end
setscale vtbias
wrdata fci_ctrig.dat ct
alter vt ac = 0
* ---- trig and the couplings to the rail at the zap's early state
alter vrail dc = 2
alter vt dc = 2
alter vb dc = 0
alter vb ac = 0
alter vt ac = 1
ac lin 1 $freq $freq
let ctrig = imag(-i(vt)) / (2 * pi * $freq)
set c1 = "$&ctrig"
destroy $curplot
alter vt ac = 0
alter vrail ac = 1
ac lin 1 $freq $freq
let ctv = imag(i(vt)) / (2 * pi * $freq)
let cbv = imag(i(vb)) / (2 * pi * $freq)
let csv = imag(i(vs)) / (2 * pi * $freq)
set c2 = "$&ctv"
set c3 = "$&cbv"
set c4 = "$&csv"
destroy $curplot
alter vrail ac = 0
alter vs ac = 1
ac lin 1 $freq $freq
let csall = imag(-i(vs)) / (2 * pi * $freq)
set c5 = "$&csall"
destroy $curplot
setplot $resplot
let c_trig_f = $c1
let c_trig_vdd_f = $c2
let c_b_vdd_f = $c3
let c_s_vdd_f = $c4
let c_s_f = $c5 - $c4
print c_trig_f c_trig_vdd_f c_b_vdd_f c_s_vdd_f c_s_f
echo "model_fcicap: tables written"
.endc
.end
