* LOIS: 2 kV HBM onto a rail that does not start at 0 V (hbmpre)
* The hbm network (a 2 kV source with a 10 ns edge behind 100 pF and 1.5 kOhm, 2 nH and 0.1 Ohm
* of package and bus into 100 pF of core load; the rail read at the core node), with a supply
* that brings the rail to vpre first: a 20 us ramp through 10 Ohm and a switch, then 30 us held,
* so that a, b, trig and g settle where that rail puts them (R's time constant with Mcap is about
* 3 us). Four cases, one transient each:
*   floating at 0.3, 0.6 and 0.95 V: the switch opens at 50 us and the zap comes at 60 us onto a
*   rail left alone for 10 us (a second zap's residual: 0.95 V is the first circuit's after one
*   zap at ss_cold);
*   powered at 1.2 V: the switch stays closed, the zap meets the rail held through 10 Ohm;
*   powered at the corner's own supply {vdd} (1.08, 1.2 or 1.32 V), the same way.
* Every node starts at 0 V (uic). peak_* is the rail's peak over the 10 us after the zap's
* edge, pre_* the rail just before it. Records only: the arming level (the highest precharge
* whose zap stays at or under 3.3 V at every corner) and the powered zap go in the datasheet.
.include ../spice/lois_clamp.spice

.param vpre=0.3 hold=0 usevdd=0 vcorner={vdd}
* the zap: the source steps 2 kV with a 10 ns edge at 60 us
Vhbm  nz   0    PWL(0 0 60u 0 60.01u 2000)
Chbm  nz   nc   100p
Rhbm  nc   npkg 1.5k
Lpkg  npkg nbus 2n
Rbus  nbus vdd  0.1
Cload vdd  0    100p

* the supply: 20 us ramp to vpre (or to the corner's vdd when usevdd=1), held through 10 Ohm and a switch that opens at 50 us unless
* hold=1 (the powered rail)
Vpre  npre 0    PWL(0 0 20u {usevdd ? vcorner : vpre})
Rpre  npre nsw  10
Vctl  nctl 0    PWL(0 1 50u 1 50.01u {hold})
Ssw   nsw  vdd  nctl 0 swpre
.model swpre sw vt=0.5 vh=0.1 ron=1m roff=1e12

* en_n tied low through a resistor: the clamp is armed
Ren   en_n 0 10k

xtrig vdd g en_n 0 lois_trigger
* the BigFET with its ESD path's strap resistance and g's route in series (spice/lois_clamp.spice)
xbf   vdd g 0 lois_bigfet_esd

.tran 10n 70u uic

.control
set num_threads=1
* floating at 0.3 V
alterparam vpre=0.3
alterparam hold=0
reset
run
let rail = v(vdd)
meas tran m_pre_0v3 find rail at=60u
meas tran m_peak_0v3 max rail from=60u to=70u
set s_pre_0v3 = "$&m_pre_0v3"
set s_peak_0v3 = "$&m_peak_0v3"
* floating at 0.6 V
alterparam vpre=0.6
reset
run
let rail = v(vdd)
meas tran m_pre_0v6 find rail at=60u
meas tran m_peak_0v6 max rail from=60u to=70u
set s_pre_0v6 = "$&m_pre_0v6"
set s_peak_0v6 = "$&m_peak_0v6"
* floating at 0.95 V
alterparam vpre=0.95
reset
run
let rail = v(vdd)
meas tran m_pre_0v95 find rail at=60u
meas tran m_peak_0v95 max rail from=60u to=70u
set s_pre_0v95 = "$&m_pre_0v95"
set s_peak_0v95 = "$&m_peak_0v95"
* powered at 1.2 V through 10 Ohm
alterparam vpre=1.2
alterparam hold=1
reset
run
let rail = v(vdd)
meas tran m_pre_pwr find rail at=60u
meas tran m_peak_pwr max rail from=60u to=70u
set s_pre_pwr = "$&m_pre_pwr"
set s_peak_pwr = "$&m_peak_pwr"
* powered at the corner's supply through 10 Ohm
alterparam usevdd=1
reset
run
let rail = v(vdd)
meas tran m_pre_vdd find rail at=60u
meas tran m_peak_vdd max rail from=60u to=70u
set s_pre_vdd = "$&m_pre_vdd"
set s_peak_vdd = "$&m_peak_vdd"
* each run is its own plot: the figures are carried in variables and echoed at the end under
* their own names (the meas lines above print m_*)
echo "pre_0v3 = $s_pre_0v3"
echo "peak_0v3 = $s_peak_0v3"
echo "pre_0v6 = $s_pre_0v6"
echo "peak_0v6 = $s_peak_0v6"
echo "pre_0v95 = $s_pre_0v95"
echo "peak_0v95 = $s_peak_0v95"
echo "pre_pwr = $s_pre_pwr"
echo "peak_pwr = $s_peak_pwr"
echo "pre_vdd = $s_pre_vdd"
echo "peak_vdd = $s_peak_vdd"
.endc
.end
