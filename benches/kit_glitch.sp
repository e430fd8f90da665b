* LOIS records: the kit's RC-triggered supply clamp on the supply glitch (kit_glitch)
* The kit's sg13g2_IOPadVdd (libs.ref/sg13g2_io/spice/sg13g2_io.spi: an RC of 26 rppd squares of
* 20 x 1 um into 14 hv NMOS gate capacitors of 9 x 9.5 um, an hv inverter, and a BigFET of 172
* sg13_hv_nmos fingers of 4.4 / 0.6 um) on benches/glitch.sp's stimulus, to set LOIS's glitch
* figures beside a clamp with no latch. Records only, no row (`make kit-glitch`,
* scripts/kit_glitch.tcl, doc/kit_glitch.md).
* The rail ramps from 0 V to 1.32 V in 10 us through 10 Ohm into 100 pF of core load and settles
* for 30 us; at 40 us the source rises by glitch_v with a 1 ns edge, stays there for 100 ns and
* falls back with a 1 ns edge (the glitch ends at 40.102 us). Every node starts at 0 V (uic).
*   rail_min_v  the rail's lowest value from the glitch's start to 10 us after its end
*   id_peak_ma  the kit BigFET's peak drain current over the same window
*   ton_ns      the time that the BigFET's drain current stands above 1 mA over the same window
*   id_after_ua the BigFET's drain current 1 us after the glitch's end, as a magnitude
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi

* The glitch's height in V: 1.0 and 1.5, as the glitch rows; make kit-glitch sets it with --at.
.param glitch_v = 1.0
Vsup  nsup 0 PWL(0 0 10u 1.32 40u 1.32 40.001u {1.32 + glitch_v} 40.101u {1.32 + glitch_v}
+                40.102u 1.32)
Rsup  nsup vdd 10
Cload vdd 0 100p

* sg13g2_IOPadVdd's three parts, as the kit's subckt places them (its guard rings are empty
* subckts), with a zero-volt source in the BigFET's drain, so that its current is read alone,
* without the RC's and the inverter's. The core rail is the pad's vdd; iovss is vss; iovdd reaches
* only the empty guard ring and is left out.
.subckt kit_iopadvdd vdd vss
vid     vdd  vdd_d 0
xnclamp vss  vdd   vdd_d ngate sg13g2_Clamp_N43N43D4R
xrcres  vdd  res_cap sg13g2_RCClampResistor
xrcinv  vdd  vss   res_cap ngate sg13g2_RCClampInverter
.ends kit_iopadvdd
xkit    vdd  0 kit_iopadvdd
* The kit's netlist takes the rppd resistors' substrate terminal on sub!, which it leaves open (an
* open node makes the operating point singular): sub! is the substrate, tied to vss.
.global sub!
vsub    sub! 0 0

.tran 10n 50.2u uic

.control
set num_threads=1
* A run that has not reached the end after 10,000 accepted time points is stopped there and counted
* as not finished: a count, the same on every host, not a time-out. The runs that finish take
* about 5,100 (design note 58).
stop after 10000
run
let npts = length(time)
let t_end = time[npts - 1]
print npts t_end
* the figures only from a run that reached the end: a stopped one prints none
if t_end ge 50.2e-6
let t_start = 40u
let t_after = 41.102u
let t_stop = 50.102u
let rail = v(vdd)
let id = i(v.xkit.vid)
meas tran rail_min_v min rail from=$&t_start to=$&t_stop
meas tran id_peak max id from=$&t_start to=$&t_stop
meas tran id_after find id at=$&t_after
* time above 1 mA: the integral of a 0/1 flag over the window
let on1ma = id ge 1m
meas tran ton integ on1ma from=$&t_start to=$&t_stop
let id_peak_ma = id_peak * 1e3
let id_after_ua = abs(id_after) * 1e6
let ton_ns = ton * 1e9
print rail_min_v id_peak_ma ton_ns id_after_ua
else
echo kit_glitch: not finished, stopped after $&npts time points
end
.endc
.end
