* LOIS model fit: the driver's output current against rail and g, and g's capacitances (model_drv)
* The driver cell alone (lois_drv), its output g forced by a source. Tables for model/fit.py:
*   drv_up_R     b at 0 V (pull-up: the PMOS on), the rail at R volts, g swept 0 V to the rail in
*                20 mV steps: the current that the cell pushes into g (columns rail, g, current)
*   drv_dn_R     b at the rail (pull-down: the NMOS on), the same sweep: the current drawn from g
*                is negative. Both include RG from g to vss.
*   drv_ptr_R    the PMOS's transfer curve, subthreshold included: the rail at R, g at 0 V (so that
*                the NMOS and RG carry nothing), b swept from 0 V to the rail: columns vsg, vsd and
*                the current into g
*   drv_ntr_R    the NMOS's: g at the rail (so that the PMOS carries nothing), b swept: columns
*                vgs, vds and the current into g, which is RG's rail / RG less the NMOS's
*   r_g_ohm      (printed) RG: rail and g at 0.2 V, b at 0 V (DC): 0.2 V over the current into g;
*                the PMOS has no drain-source voltage, the NMOS is off, and the PMOS's drain
*                junction sits at 0 V (with the rail at 0 V it would conduct)
*   (printed)    at the zap's early state (rail 2 V, b 0 V, g 1 V), AC at 1 MHz: c_g_f, g's whole
*                capacitance; c_g_vdd_f, g's coupling to the rail; c_bg_f, b-to-g coupling;
*                c_bdrv_f, b's whole capacitance in the driver; c_bdrv_vdd_f, b's coupling to
*                the rail there (the PMOS's gate over its inverted channel)
*   drv_cbv.dat  b's coupling to the rail against the rail less b (0 to 2 V, the rail at 2 V, g at
*                1 V, AC at 1 MHz on the rail): small while the PMOS is off, its gate's whole
*                capacitance once it inverts. On a slow power-up b follows the rail and the
*                coupling is small; in a zap b is held low and it is large.

Vrail vdd 0 1.2 ac 0
Vb    b   0 0   ac 0
Vg    g   0 0   ac 0

xdrv vdd b g 0 lois_drv

.control
set num_threads=1
set wr_singlescale
setplot new
set resplot = $curplot
* ---- RG
alter vrail dc = 0.2
alter vg dc = 0.2
op
let ig = -i(vg)
set igs = "$&ig"
destroy $curplot
setplot $resplot
let r_g_ohm = 0.2 / $igs
print r_g_ohm
* ---- pull-up and pull-down currents
foreach rv 0.4 0.6 0.8 1.0 1.2 1.5 2.0 2.5 3.0 3.5
  alter vrail dc = $rv
  alter vb dc = 0
  dc vg 0 $rv 0.02
  let rail = v(g) * 0 + $rv
  let vgn = v(g)
  let iout = i(vg)
  wrdata drv_up_$rv rail vgn iout
  destroy $curplot
  alter vb dc = $rv
  dc vg 0 $rv 0.02
  let rail = v(g) * 0 + $rv
  let vgn = v(g)
  let iout = i(vg)
  wrdata drv_dn_$rv rail vgn iout
  destroy $curplot
end
* ---- transfer curves of each device, b swept
foreach rv 0.6 1.32 2.0
  alter vrail dc = $rv
  alter vg dc = 0
  dc vb 0 $rv 0.01
  let vsg = $rv - v(b)
  let vsd = v(b) * 0 + $rv
  let iout = i(vg)
  wrdata drv_ptr_$rv vsg vsd iout
  destroy $curplot
  alter vg dc = $rv
  dc vb 0 $rv 0.01
  let vgs = v(b)
  let vds = v(b) * 0 + $rv
  let iout = i(vg)
  wrdata drv_ntr_$rv vgs vds iout
  destroy $curplot
end
* ---- capacitances at the zap's early state
set freq = 1e6
alter vrail dc = 2
alter vb dc = 0
alter vg dc = 1
alter vg ac = 1
ac lin 1 $freq $freq
let cg = imag(-i(vg)) / (2 * pi * $freq)
let cbg = imag(i(vb)) / (2 * pi * $freq)
set c1 = "$&cg"
set c3 = "$&cbg"
destroy $curplot
alter vg ac = 0
alter vrail ac = 1
ac lin 1 $freq $freq
let cgv = imag(i(vg)) / (2 * pi * $freq)
let cbv = imag(i(vb)) / (2 * pi * $freq)
set c2 = "$&cgv"
set c5 = "$&cbv"
destroy $curplot
alter vrail ac = 0
alter vb ac = 1
ac lin 1 $freq $freq
let cb = imag(-i(vb)) / (2 * pi * $freq)
set c4 = "$&cb"
destroy $curplot
setplot $resplot
alter vb ac = 0
alter vrail ac = 1
let nv = 21
let vsg = vector(nv) * 0.1
let cbv = vector(nv) * 0
let k = 0
while k < nv
  let vx = 2 - vsg[k]
  set vxs = "$&vx"
  alter vb dc = $vxs
  ac lin 1 $freq $freq
  let cx = imag(i(vb)) / (2 * pi * $freq)
  set cs = "$&cx"
  destroy $curplot
  setplot $resplot
  let cbv[k] = $cs
  let k = k + 1
end
setscale vsg
wrdata drv_cbv.dat cbv
let c_g_f = $c1
let c_g_vdd_f = $c2
let c_bg_f = $c3
let c_bdrv_f = $c4
let c_bdrv_vdd_f = $c5
print c_g_f c_g_vdd_f c_bg_f c_bdrv_f c_bdrv_vdd_f
echo "model_drv: tables written"
.endc
.end
