* LOIS model fit: the detector's R and Mcap's C-V (model_rc)
* The RC cell alone (lois_rc). Tables for model/fit.py:
*   r_det_ohm    (printed) R: the rail at 0.1 V and a at 0 V, 0.1 V over the current (DC)
*   rc_cv.dat    the capacitance on a against v(a) - v(b), -1.5 to 1.5 V in 50 mV steps, by an AC
*                run at 100 kHz on a: C = Im(I) / (2 pi f). Both a and b stay at or above 0 V
*                (a positive difference on a, a negative one on b), so that Mcap's n-well, which
*                sits on a, is never forward biased to the substrate. R's conductance is in the
*                real part only.

Vrail vdd 0 0
Vb    b   0 0
Va    a   0 dc 0 ac 1

xrc vdd a b 0 lois_rc

.control
set num_threads=1
set wr_singlescale
setplot new
set resplot = $curplot
* ---- R
alter vrail dc = 0.1
op
let ir = -i(vrail)
set irs = "$&ir"
destroy $curplot
setplot $resplot
let r_det_ohm = 0.1 / $irs
print r_det_ohm
alter vrail dc = 0
* ---- C-V of Mcap
set freq = 100e3
let nb = 61
let vab = vector(nb) * 0.05 - 1.5
let cv = vector(nb) * 0
let k = 0
while k < nb
  let vx = vab[k]
  let vap = vx * (vx gt 0)
  let vbp = -vx * (vx lt 0)
  set vas = "$&vap"
  set vbs = "$&vbp"
  alter va dc = $vas
  alter vb dc = $vbs
  ac lin 1 $freq $freq
  let cx = imag(-i(va)) / (2 * pi * $freq)
  set cs = "$&cx"
  destroy $curplot
  setplot $resplot
  let cv[k] = $cs
  let k = k + 1
end
setscale vab
wrdata rc_cv.dat cv
echo "model_rc: tables written"
.endc
.end
