# LOIS review table: the design review's findings R1 to R10

Each finding of the design review of the plan, with the run and figure that close it, or "open" with
the part of the work that will close it. Figures are from the schematic. "signoff run" is
`signoff run signoff/lois.toml` as `make test` runs it; "signoff sim B at C" is
`signoff sim signoff/lois.toml B --corner C`; the block benches are run by `make blocks`.

| finding | status | run and figure |
|---|---|---|
| R1. Clamp released before the zap's charge is spent | closed on the schematic; the hold budget is missed at ff_hot (below) | The hbm bench runs 10 us and takes peak_v over the whole run; it prints release_us, peak_after_v and pulses. signoff run: one pulse at every corner (row `hbm_pulses`), worst whole-run peak 2.519 V at ss_cold, rail after release at most 0.50 V. The hold budget of 1.0 us (row `hbm_hold`) is missed at ff_hot with 0.918 us: there the gate follows the collapsed rail below 0.5 V when 2.9 mA of zap current is left, and the rail does not rise again (pending; design note 9). On the extracted layout: open, with the layout. |
| R2. On-time set by the collapsing rail and Mcap's depletion | closed on the schematic | Mcap is an sg13_lv PMOS in its own n-well, gate on b, S/D/well on a (`lois_rc`). make blocks, mcapcv: C at 0 V bias is 0.19 to 0.22 of C at 1.5 V (2.1 to 2.3 pF against 10.6 to 11.3 pF), the step to inversion between 0.25 and 0.5 V; invtrip: the trip is 0.41 to 0.52 of the rail from 1.2 V up; at a 0.5 V rail INV_A cannot lift trig to half the rail even with a at 0 V (at tt, ss_cold and ff_cold: its PMOS is below threshold against RT), nor at 0.6 V at ss_cold, so once the rail has collapsed under about 0.6 V (0.8 V at ss_cold) the latch's state no longer holds g; by then the zap's current is a few mA (R1). The hold itself is judged by hbm at every corner (R1). Plots: `docs/plots/mcap_cv.png`, `docs/plots/inva_trip.png`. |
| R3. Capacitance-only extraction cannot see the ESD path's wiring | open: layout | The layout script will print the ESD path's metal resistance at 125 C and the hbm deck will put it in series on the extracted view. |
| R4. Step release undefined when the detector does not fire | closed | `waves.py step`: release_us is the last time g >= 0.1 V after the step less the step time, 0 if never; the run lasts 35 us past the step. Known answers on a forced pulse from ngspice (`tests/cases/forced_pulse.sp`, `tests/test_waves.py`): no crossing 0 us, a 3 us pulse 5.01 us, a re-fire at 12 us 13.01 us. signoff run: step_release 0 us at every corner. cap_v is abs(a - b): worst 0.0018 mV at ff_hot. |
| R5. Power-on budget for g | closed for the limit; the g budget is missed by 5 mV (row `por_g`, pending) | signoff run, row `por_g`, and signoff sim por at ff_hot: g's peak 0.085 V (budget 0.080 V above standby, where g is about 0 V); the BigFET's current 1.40 uA, and 1.56 uA worst over 30 mismatch samples (limit 100 uA). |
| R6. A floating or coupled en_n disables the clamp | closed on the schematic | signoff run, rows `hbmopen_*` and `hbminv_*` at every corner: en_n open with 0.3 pF to each rail, worst peak 2.518 V and on-time 917 ns; en_n driven by an inverter on the zapped rail, worst peak 2.518 V and on-time 916 ns, the same as with en_n tied low. At tt en_n reaches 1.11 V (open) and 2.01 V (inverter). |
| R7. A power-on ramp from 0 V starts like a zap | closed on the schematic | One sizing passes por and hbm together at every corner (signoff run: por worst 2.22 uA at ss_cold, hbm worst 2.519 V at ss_cold). Mismatch, 30 samples each, by signoff sim por at tt, ss_cold and ff_hot: trig at most 0.0032 V (latch_off, 0.3 V), drain current at most 2.26 uA (por_peak_mc, 100 uA); signoff run refuses these two locked rows (pending). |
| R8. Corners that never reached the RC extremes; a start-up row that could not fail | closed | The locked corners cross rppd against the transistors; latch_off is the peak of trig over the ramp and 10 us after (figures in R7). The zap under mismatch: row `hbm_mc`, 30 samples at every corner (signoff run): worst rail peak 2.532 V. |
| R9. Turn-on target that rewarded a late clamp | open: the budgets are missed (rows `turn_on_rail`, `turn_on_track`, pending); the limit is met | signoff run, rows `turn_on_rail` and `turn_on_track` at every corner; signoff sim hbm at ss_cold prints both: the rail peaks at 2.519 V in the 10 ns edge (budget 2.5 V), and after the rail passes 1.2 V g lags it by up to 1.23 V (budget 0.3 V), at 1.9 ns, with the rail at 2.30 V and g at 1.07 V (read from that run's hbm.dat). The peak is 0.78 V under the 3.3 V limit. A faster turn-on (a larger driver, a lighter trig) is for the corner work, where the layout's wiring resistance will add to the peak. |
| R10. Area share inconsistent with the hold | open: layout | The share of R and Mcap against the BigFET is reported from the drawn layout. |
