* LOIS: Mcap's small-signal C-V (mcapcv)
* The detector's RC alone, rail and ground at 0 V: node b is held at 0 V and node a is biased
* from -0.2 V to 1.5 V in 50 mV steps. At each bias an AC run at 100 kHz reads the current into a;
* C = Im(I)/(2 pi f Vac). R (about 412 kOhm) also ties a to the grounded rail, but a resistor's
* conductance sits in the real part of the admittance only, so Im(I) is the capacitance alone.
* What is read is everything on a: Mcap (a - b) plus C1 (5 fF) and R's own parasitics.
* With a above b the lv PMOS is inverted under its gate (full oxide capacitance); near 0 V it is in
* depletion. c_ratio_0v = C(0 V)/C(1.5 V) is the share left at 0 V bias, which sets the detector's
* time constant when the rail has collapsed and Mcap holds little voltage.
* The table (bias, capacitance in pF) goes to mcapcv.dat in the run folder for the plot.

Vrail vdd 0 0
Vb    b   0 0
Va    a   0 dc 0 ac 1

xrc vdd a b 0 lois_rc

.control
set num_threads=1
set freq = 100e3
* results are kept in a plot of their own: each AC run makes a new one
setplot new
set resplot = $curplot
let nb = 35
let vbias = vector(nb) * 0.05 - 0.2
let cpf = vector(nb) * 0
let i = 0
while i < nb
  let vb = vbias[i]
  set vbs = "$&vb"
  alter va dc = $vbs
  ac lin 1 $freq $freq
  let cx = imag(-i(va)) / (2 * pi * $freq) * 1e12
  set cs = "$&cx"
  destroy $curplot
  setplot $resplot
  let cpf[i] = $cs
  let i = i + 1
end
let c_m0p2_pf = cpf[0]
let c_0v_pf = cpf[4]
let c_0p3_pf = cpf[10]
let c_0p6_pf = cpf[16]
let c_1p2_pf = cpf[28]
let c_1p5_pf = cpf[34]
let c_ratio_0v = c_0v_pf / c_1p5_pf
print c_m0p2_pf c_0v_pf c_0p3_pf c_0p6_pf c_1p2_pf c_1p5_pf c_ratio_0v
setscale vbias
set wr_singlescale
set wr_vecnames
wrdata mcapcv.dat cpf
.endc
.end
