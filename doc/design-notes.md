# LOIS design notes: failures met on the way, with cause and fix

Each entry is a failure of the circuit, a bench or a measure, its cause and its fix. Entries 1 to 5
were found while sizing the first cut, in ngspice runs of a hand netlist of the same devices as the
xschem leaves at the five locked corners; those runs were scratch work and are not kept, so their
figures are quoted as measured then and are not reproduced by a committed run. The runs named
`signoff sim ...` can be repeated from the project's root.

## 1. The clamp fired late on the zap's edge: 3.68 V peak
Cause: node b (INV_FB's output, Mcap's far plate) was light. The 10 ns edge coupled it up through the
gate capacitance of the 400 um driver PMOS, so the driver's input rose with the rail and g lagged;
the BigFET turned on late and the rail overshot to 3.68 V at the slow corner.
Fix: MCB, an sg13_hv NMOS capacitor of 20 um x 20 um (about 1.9 pF) from b to vss in `lois_fci`: b is
the heavy node of the loop, as the architecture asks, and INV_FB's pull-down holds it. Peak now
2.35 V at tt (`signoff sim signoff/lois.toml hbm --corner tt`).

## 2. trig dragged up during the 10 us power-on ramp at ss_cold: latch_off failed
Cause: at -40 C no subthreshold leakage holds trig at 0 V while every device is below threshold,
so capacitive coupling from the rising rail dragged trig up: trig_peak 0.35 V against the 0.3 V
limit. Which device's capacitance dominated was not separated in those runs.
Fix: RT, a 1 MOhm rppd leaker from trig to vss in `lois_fci`. A 400 kOhm leaker was tried first:
it held trig but fought INV_A's PMOS on a collapsing HBM rail and released the latch early at
ss_hot and ff_hot, and the rail recharged to about 12 V (see note 3).

## 3. Early release under HBM at the hot corners: the rail recharged after the clamp let go
Cause: a stronger INV_A pull-down or a smaller R moved the trip so that a reached it while the zap
still held charge; once b is high the detector is blind (by design) and the rail charge-shares with
the 100 pF HBM capacitor towards tens of volts (the review's R1).
Fix: R of 800 um rppd (about 412 kOhm) and INV_A's NMOS at 3 um: release at 1.5 us at tt, and the
row `hbm_hold` (release at least 1.0 us) at every corner.

## 4. A bleeder from g to vss released the latch early
Cause: a 100 to 200 kOhm resistor from g to vss, tried to hold g down during power-on, loaded the
driver while the rail had collapsed to under 1 V late in the hold: the latch released early and the
rail recharged to 3 to 12 V.
Fix: removed. g is held in standby and on power-up by the driver's NMOS (100 um), and the power-on
current is far under its limit without a bleeder.

## 5. At ss_cold the gate floats just above 0.5 V long after the zap
Cause: when the rail has collapsed to about 0.47 V, g decays only by leakage at -40 C; in a 5 us run
it was still above 0.5 V at the end, and the hbm measure stopped with "clamp still on at the end".
The clamp is doing no harm: the rail is under 0.5 V.
Fix: the hbm bench runs 10 us; the measure still refuses a run that ends with the gate on.

## 6. The step measure refused a run ending exactly 30 us after the step
Cause: `waves.py step` compared the run's end with the step time plus 30 us; the sum rounds a little
above the end time that ngspice writes, so most step times failed.
Fix: a tolerance of 1e-9 of the run's length in that comparison, with a test
(`tests/test_waves.py::test_step_run_ending_exactly_30us_after_the_step_passes`).

## 7. en_n tied to vdd does not stop a fast power-up from firing the clamp
Cause: en_n then rises with the rail; the filter delays dis and the NMOS gated by g holds dis at vss
once g rises, exactly as it must during a zap. A 5 ns power-up and a zap look the same.
Measured: `signoff sim signoff/lois.toml enpuptied --corner tt`: 9.1 mA peak BigFET current, trig
0.44 V, g 0.69 V; released within 50 ns of the edge (0.02 uA after).
Fix: a rule, not a circuit: en_n must be driven high from a source not fed by vdd at least 1 us
before vdd rises. The `enpup` bench runs that order (row `enpup_off`).

## 8. The power-up drain current was mostly displacement current
Cause: in the 5 ns power-up benches the BigFET's drain terminal current peaks during the edge from
its drain-junction capacitance (about 0.6 mA at tt even with the keeper on), which is not conduction.
Fix: `enpup` and `pupfire` print `id_after_*`, the peak from 50 ns after the edge, as well as the
whole-run peak; the rows judge the former.

## 9. The hold budget (gate above 0.5 V for 1.0 us) is missed at ff_hot: 0.918 us
Cause: not the RC. At ff_hot the BigFET carries the zap's tail at a low gate voltage, so the rail
collapses to 0.5 V by 0.92 us, and g, driven from the rail, cannot stay above the rail. The zap's
current is then 2.9 mA and the rail after release peaks at 0.50 V: the charge is spent, as the
review's R1 requires; the 1.0 us figure is the budget for the latch, read here through g.
Attempt 1: R from 800 um to 1000 um of rppd (412 to 515 kOhm), in a copy of the netlist:
`signoff sim signoff/lois.toml hbm --corner ff_hot --samples 0`: on-time 916.45 ns against
916.53 ns, unchanged.
Attempt 2: Mcap 40 um wide instead of 30 um, same run: 916.47 ns.
Attempt 3: INV_A's NMOS 2 um instead of 3 um (a higher trip, so a charges further before the
latch lets go), same run: 916.49 ns.
The three records, re-run by `scripts/hbm_hold_attempts.sh`, are `doc/attempts/hbm_hold_{1,2,3}.txt`.
Analysis and the three attempts agree: at ff_hot the figure is set by the rail's collapse, not by
the detector; with g at most the rail, g > 0.5 V until 1.0 us needs the rail above 0.5 V then,
which only a weaker BigFET would give. Row `hbm_hold` stays pending, printed with 0.918 us.

## 10. At -40 C the armed clamp does not fire on a fast power-up to 1.32 V
Cause: at -40 C INV_A's PMOS, with about 1.3 V of gate drive against a raised threshold, does not
lift trig past INV_FB's threshold before b follows the rail; the loop resolves off. That is safe
behaviour, but then the `enpup` bench has no firing for the keeper to stop at the cold corners.
Runs: `pupfire` with a 5 ns edge, 2.1e-5 mA (ss_cold) and 3.1e-5 mA (ff_cold) 50 ns after the edge;
the same in a copy with a 1 ns edge, 1.5e-5 mA and 4.5e-5 mA. Row `pup_fires` stays pending.
