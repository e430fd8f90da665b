* LOIS model: a supply glitch on the powered rail on the Verilog-A model (model_glitch)
* The deck of benches/glitch.sp with the clamp replaced by the fitted model (model/lois_clamp.va,
* parameters in lois_clamp_params.inc, written by model/run.py in this run's folder): the rail
* ramps from 0 V to 1.32 V in 10 us through 10 Ohm into 100 pF of core load and settles for 30 us;
* at 40 us the source rises by glitch_v with a 1 ns edge, stays there for 100 ns and falls back
* with a 1 ns edge (the glitch ends at 40.102 us). Every node starts at 0 V (uic). Two runs, one
* for each height that the glitch rows take: 1.0 V, then 1.5 V (alterparam, reset, run).
* The BigFET's drain current is the current in the model's drain strap,
* (v(vdd) - v(n1#dx)) / rs_d (the model's own parameter), as i(xbf:d) is the transistors' current
* into their drain strap: both carry the channel and the drain's capacitances alike.
* Each run is its own plot: the figures are carried in variables and echoed at the end.
*   rail_min_v, rail_min_tall_v     the rail's lowest value from the glitch's start to 10 us after
*                                   its end, at 1.0 and 1.5 V
*   id_after_ua, id_after_tall_ua   the BigFET's drain current 1 us after the glitch's end
*   g_max_v, g_max_tall_v           the gate's peak (n1#g, the driver's side of g's route)
*   ton_ns, ton_tall_ns             the time that the BigFET's drain current stands above 1 mA
.include lois_clamp_params.inc

.param glitch_v = 1.0
Vsup  nsup 0 PWL(0 0 10u 1.32 40u 1.32 40.001u {1.32 + glitch_v} 40.101u {1.32 + glitch_v}
+                40.102u 1.32)
Rsup  nsup vdd 10
Cload vdd 0 100p
Ren   en_n 0 10k

N1 vdd 0 en_n lois_clamp_fit

.tran 10n 50.2u uic

.control
set num_threads=1
* the glitch's start, 1 us after its end and 10 us after its end
set t_start = 40u
set t_after = 41.102u
set t_stop = 50.102u
* 1.0 V
alterparam glitch_v = 1.0
reset
run
let rail = v(vdd)
let id = (v(vdd) - v(n1#dx)) / @lois_clamp_fit[rs_d]
meas tran m_rail_min min rail from=$t_start to=$t_stop
meas tran m_id_after find id at=$t_after
meas tran m_g_max max v(n1#g) from=$t_start to=$t_stop
let on1ma = id ge 1m
meas tran m_ton integ on1ma from=$t_start to=$t_stop
let id_after_ua = m_id_after * 1e6
let ton_ns = m_ton * 1e9
set s_rail_min = "$&m_rail_min"
set s_id_after = "$&id_after_ua"
set s_g_max = "$&m_g_max"
set s_ton = "$&ton_ns"
* 1.5 V
alterparam glitch_v = 1.5
reset
run
let rail = v(vdd)
let id = (v(vdd) - v(n1#dx)) / @lois_clamp_fit[rs_d]
meas tran m_rail_min_tall min rail from=$t_start to=$t_stop
meas tran m_id_after_tall find id at=$t_after
meas tran m_g_max_tall max v(n1#g) from=$t_start to=$t_stop
let on1ma = id ge 1m
meas tran m_ton_tall integ on1ma from=$t_start to=$t_stop
let id_after_tall_ua = m_id_after_tall * 1e6
let ton_tall_ns = m_ton_tall * 1e9
echo "rail_min_v = $s_rail_min"
echo "id_after_ua = $s_id_after"
echo "g_max_v = $s_g_max"
echo "ton_ns = $s_ton"
echo "rail_min_tall_v = $&m_rail_min_tall"
echo "id_after_tall_ua = $&id_after_tall_ua"
echo "g_max_tall_v = $&m_g_max_tall"
echo "ton_tall_ns = $&ton_tall_ns"
.endc
.end
