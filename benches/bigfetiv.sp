* LOIS: the BigFET's output I-V (bigfetiv)
* The clamp transistor alone, source grounded: the drain is swept from 0 to 3.3 V in 10 mV steps
* at gate voltages of 1.2, 2.0, 2.5 and 3.0 V. The HBM bench's 2 kV zap peaks at 1.33 A; the
* driver lifts the gate towards the collapsing rail, so vd_at_1p33a_vg2p5 is the drain voltage
* the rail must reach for the BigFET alone to carry that peak with its gate at 2.5 V
* (no figure if it cannot within 3.3 V). id_a_vg2p5_vd3p0 is the current at 3.0 V on the drain.
* ioff_na_1p2 is the off-state drain current, gate at 0 V and drain on the 1.2 V core rail.
* DC only: no self-heating or snapback is modelled.
* The table (vd, id at each gate in A) goes to bigfetiv.dat in the run folder.

Vd d 0 0
Vg g 0 0

xbf d g 0 lois_bigfet

.control
set num_threads=1
* off current: a single operating point
alter vg dc = 0
alter vd dc = 1.2
op
let ioff_na_1p2 = -i(vd) * 1e9
print ioff_na_1p2
* one DC sweep of the drain per gate voltage; the table is gathered in the first sweep's plot
alter vg dc = 1.2
dc vd 0 3.3 10m
set p12 = $curplot
alter vg dc = 2.0
dc vd 0 3.3 10m
set p20 = $curplot
alter vg dc = 2.5
dc vd 0 3.3 10m
set p25 = $curplot
let id = -i(vd)
meas dc id_a_vg2p5_vd3p0 find id at=3.0
meas dc vd_at_1p33a_vg2p5 find v(d) when id=1.33 cross=1
alter vg dc = 3.0
dc vd 0 3.3 10m
set p30 = $curplot
setplot $p12
let vd = v(d)
let id_vg1p2 = -i(vd)
let id_vg2p0 = -{$p20}.i(vd)
let id_vg2p5 = -{$p25}.i(vd)
let id_vg3p0 = -{$p30}.i(vd)
setscale vd
set wr_singlescale
set wr_vecnames
wrdata bigfetiv.dat id_vg1p2 id_vg2p0 id_vg2p5 id_vg3p0
.endc
.end
