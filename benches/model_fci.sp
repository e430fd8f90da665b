* LOIS model fit: INV_A's trip against the rail, and RT (model_fci)
* The feedback-control inverter cell alone (lois_fci), trig left to INV_A, RT and INV_FB's gates,
* b to INV_FB's output. Tables for model/fit.py:
*   fci_trip.dat   INV_A's trip against the rail: at each rail (0.4 to 3.5 V, DC) node a is swept
*                  from 0 V to the rail in 2 mV steps; the trip is the a at which trig falls
*                  through half the rail, and -1 where trig does not start above half the rail
*                  with a at 0 V (INV_A cannot lift it against RT) or does not end below it
*   r_t_ohm        (printed) RT: rail and a at 0 V, 0.3 uA driven into trig, RT = v(trig) / 0.3 uA (DC);
*                  both of INV_A's devices are off and their junctions reverse or at 0 V
*   r_s_ohm        (printed) RS: rail and a at 0 V, 10 uA driven into s, RS = v(s) / 10 uA (DC); s
*                  holds only MS's gate and CS besides RS

Vrail vdd  0 1.2
Va    a    0 0
Itrig 0 trig 0
Is    0 s    0

xfci vdd a trig b s 0 lois_fci

.control
set num_threads=1
set wr_singlescale
setplot new
set resplot = $curplot
* ---- RT
alter vrail dc = 0
alter itrig dc = 0.3e-6
op
let vt = v(trig)
set vts = "$&vt"
destroy $curplot
setplot $resplot
let r_t_ohm = $vts / 0.3e-6
print r_t_ohm
alter itrig dc = 0
* ---- RS
alter is dc = 10e-6
op
let vsn = v(s)
set vss_ = "$&vsn"
destroy $curplot
setplot $resplot
let r_s_ohm = $vss_ / 10e-6
print r_s_ohm
alter is dc = 0
* ---- INV_A's trip against the rail
compose rail values 0.4 0.5 0.6 0.7 0.8 1.0 1.2 1.5 2.0 2.5 3.0 3.5
let nr = length(rail)
let trip = rail * 0
let k = 0
while k < nr
  let r = rail[k]
  set rs = "$&r"
  let h = r / 2
  set hs = "$&h"
  alter vrail dc = $rs
  dc va 0 $rs 2m
  let t0 = v(trig)[0]
  let tn = v(trig)[length(v(trig)) - 1]
  let found = t0 gt $hs and tn lt $hs
  let tr = -1
  if found
    let tripx = -1
    meas dc tripx find v(a) when v(trig)=$hs fall=1
    let tr = tripx
    if tr < 0
      echo "model_fci: the trip measure at a rail of $rs V did not run"
      quit 1
    end
  end
  set ts = "$&tr"
  destroy $curplot
  setplot $resplot
  let trip[k] = $ts
  let k = k + 1
end
setscale rail
wrdata fci_trip.dat trip
echo "model_fci: tables written"
.endc
.end
