* LOIS: INV_A's trip point against the rail (invtrip)
* The feedback-control inverter cell alone, its rail held at DC: 0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 2.0,
* 2.5 and 3.3 V. At each rail node a is swept from 0 V to the rail in 1 mV steps and the trip is
* the a at which trig (INV_A's output) falls through half the rail. INV_FB loads trig with its
* gates only and node b floats on INV_FB's output: both are fine for a DC sweep. The trip sets
* how far below the rail Mcap must hold a to keep the clamp on, so it is read both in volts and,
* at the two ends of the list, as a fraction of the rail.
* Each rail is a new DC run. Its trip is measured only when trig starts above half the rail
* (a at 0 V) and ends below it (a at the rail); otherwise the run says so and prints no figure
* for that rail (trip_0p5 is absent where INV_A cannot lift trig to 0.25 V against RT), and
* the table holds -1 for trip and fraction there. The measure is preset to -1 in its own run,
* so a measure that fails ends the run with an error instead of leaving an earlier value.
* The table (rail, trip, trip/rail) goes to invtrip.dat in the run folder for the plot.

Vrail vdd 0 1.2
Va    a   0 0

xfci vdd a trig b s 0 lois_fci

.control
set num_threads=1
* results are kept in a plot of their own: each DC run makes a new one
setplot new
set resplot = $curplot
compose rail values 0.5 0.6 0.8 1.0 1.2 1.5 2.0 2.5 3.3
let trip = rail * 0
let i = 0
foreach t 0p5 0p6 0p8 1p0 1p2 1p5 2p0 2p5 3p3
  let r = rail[i]
  set rs = "$&r"
  let h = r / 2
  set hs = "$&h"
  alter vrail dc = $rs
  dc va 0 $rs 1m
  let t0 = v(trig)[0]
  let tn = v(trig)[length(v(trig)) - 1]
  set t0s = "$&t0"
  let found = t0 gt $hs and tn lt $hs
  if found
    let trip_$t = -1
    meas dc trip_$t find v(a) when v(trig)=$hs fall=1
    let tr = trip_$t
    if tr < 0
      echo "invtrip: the measure at a rail of $rs V did not run"
      quit 1
    end
  else
    echo "invtrip: no trip at a rail of $rs V: trig is $t0s V with a at 0 V"
    let tr = -1
  end
  set ts = "$&tr"
  destroy $curplot
  setplot $resplot
  let trip[i] = $ts
  let i = i + 1
end
let frac = (trip / rail) * (trip gt 0) - (trip lt 0)
let trip_frac_0p5 = frac[0]
let trip_frac_3p3 = frac[8]
if trip[0] > 0
  print trip_frac_0p5
end
if trip[8] > 0
  print trip_frac_3p3
end
setscale rail
set wr_singlescale
set wr_vecnames
wrdata invtrip.dat trip frac
.endc
.end
