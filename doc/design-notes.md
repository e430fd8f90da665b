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

## 11. Drawn as the layout's twelve devices, the BigFET turned on late: 2.73 V at ss_cold
Cause: the schematic's one instance of ng 600 read the peak about 0.2 V low (the kit gives each
instance its own body network). As twelve devices of 50 fingers the rail reached 2.73 V in the
edge at ss_cold, over the 2.5 V turn-on budget. Node b rose with the rail to about 1 V in the first
2 ns, coupled up through the driver PMOS's gate and pulled up by INV_FB's PMOS while trig was still
low, and a followed b through Mcap, so INV_A was late too.
Fix: a heavier b, MCB 40 um square (2.34 V at ss_cold; 30 um gave 2.49 V, 20 um 2.73 V), and the
driver PMOS at 800 um (2.27 V); in scratch copies of the ss_cold hbm deck, 30 ns runs.
A driver of 800 um with MCB at 20 um failed outright (the rail ran to 15 V: b coupled up and turned
the driver off).

## 12. The heavier b lifted g at the start of the power-on ramp; a gate pull-down trades with the hold
Cause: while every device is subthreshold (rail under about 0.4 V) b lags the rail and nothing
holds g: g reached 0.19 V at ff_hot on the 10 us ramp with MCB at 40 um (0.085 V at 20 um). A
stronger driver NMOS does not help (600 um: 0.25 V): it is as subthreshold as the rest.
Fix: RG, an rppd pull-down on g. It also loads the driver late in the hold, when the rail has
collapsed to about 1 V and the driver PMOS is barely on at -40 C; released early, the latch lets the
zap's remaining charge lift the rail again (note 4). ss_cold hbm, whole run, scratch copies:
52 kOhm released at 0.99 us and the rail rose to 2.54 V; 104 kOhm 1.10 us and 1.74 V (row
`hbm_after` failed in `signoff run`); 208 kOhm 1.32 us and 1.12 V; 310 kOhm 1.65 us and 0.89 V.
RG is 600 um of rppd (about 310 kOhm): the power-on peak of g is then about 0.19 V at ff_hot on the
schematic and the BigFET's current about 8.5 uA (60 uA with no RG; the limit is 100 uA); on the
extracted leaves `signoff run` reads 0.22 V and 15.4 uA (20.5 uA worst over 30 mismatch samples).
The 80 mV budget on g (`por_g`) stays missed. Three recorded attempts, each also run through the
zap at ss_cold (`scripts/attempts.sh por_g`, `doc/attempts/por_g_{1,2,3}.txt`, schematic view):
RG at 300 um, 0.139 V, with the rail after release at 1.30 V against 1.32 V; the driver NMOS at
600 um, 0.176 V; MCB at 30 um, 0.103 V. With MCB at 30 um and RG at 200 um an earlier run met the
budget (0.057 V) but released the hold at ss_cold at 0.96 us with the rail back at 2.77 V. The
budget and the hold at ss_cold pull RG in opposite directions, and the rail after release is the
hazard (R1): `por_g` was out of reach, printed with its best figure.
Since the slope detector (note 28) b carries no capacitor and follows the ramp, so g stays low:
`por_g` is met, 0.053 V at ff_hot on the extracted leaves (`signoff run signoff/lois.toml`, the run
of the README's results table), and its three attempts are retired with the circuit they were
made on.

## 13. en_n high did not stop a fast power-up at the hot corners once b was heavy
Cause: with MCB at 40 um, INV_FB's 4 um PMOS needs tens of ns to lift b (and Mcap with it) after a
5 ns power-up, and meanwhile the 800 um driver PMOS lifts g against the 10 um keeper: `enpup` read
49 mA at ff_hot and 33 mA at ss_hot 50 ns after the edge (`signoff run`, row `enpup_off`).
Fix: MK1 (g's keeper) 100 um in ten fingers: 2.4 uA at ff_hot. A stronger INV_FB pull-up (8 um)
was tried first: it cured `enpup` but released the hold at ss_cold at 0.82 us, and the rail
recharged to 5.4 V (the latch's positive feedback runs through that PMOS).

## 14. Magic hung on wide single fingers
Cause: the kit's generator check for latch-up spacing loops for ever on an hv NMOS wider than about
29 um a finger and on a 30 um lv PMOS finger ("Transistor width must be < 29 um ..."), at full CPU.
Fix: MCB drawn as two 20 x 40 um halves and Mcap as two 15 x 30 um fingers; LVS merges them into
the schematic's single devices. Each layout script wraps its body in `catch` and quits, so an
error no longer leaves Magic waiting.

## 15. DRC faults from the generators' defaults
- M2.d: the generator puts a Via1 and a 0.067 um2 Metal2 pad on every gate contact, under Metal2's
  0.144 um2 minimum area (1,200 in the BigFET). Fix: `viagate 0` where the gates are joined in
  Metal1, and the unused pads enlarged elsewhere.
- pSD.i and pSD.j1: with a gate contact at one end only, the generator leaves pSD 0.22 um past the
  gate (0.30 and 0.40 um asked). Fix: gate contacts at both ends.
- Rppd.c: EXTBlock drawn over every pSD of an rppd cell also covered its guard ring's contacts.
  Fix: `guard 0` on the resistors, and `scripts/extblock.py` now covers only pSD that overlaps the
  resistor's poly.
- NW.e1: the n-well round an hv ntap must be at least 0.62 um wide; 0.5 um was drawn. Fix: 0.7 um.

## 16. LVS faults while drawing
- Fifteen of sixteen RPD segments missing: `gencell` over an identical instance adds nothing.
  Fix: each segment generated at its own place.
- MK2's gate open: its stub was drawn at MK1's height. Fix: from MK2's own gate pad.
- MNA's and MNF's sources floating. Fix: Metal1 bridges from each source strip to its p+ ring.
- Widths that changed under the layout (MK1 to 100 um, RG to 200 then 600 um) were caught by LVS
  and redrawn.

## 17. The extracted view was too slow for CI: 676 s of CPU for one hbm run
Cause: Magic extracts one device a finger (600 in the BigFET, 90 in the driver), and every
instance carries the kit's body network; with `.tran 0.1n` one hbm run at tt on all five extracted
leaves took 676 s of CPU (`/usr/bin/time signoff sim signoff/lois.toml hbm --corner tt --samples 0`,
peak 2.0211 V).
Fix: `make extracted` signs off on the project's own netlists (`extracted = "build/merged/..."`):
`scripts/merge_fingers.py` merges parallel fingers into devices of 50 fingers in the BigFET (the
schematic's partition) and into one device elsewhere, keeping every one of Magic's capacitors.
Same run on the merged netlists: 2.0291 V (0.40 % above the per-finger figure, within the 1 % that
R12 allows) in 53 s; with `.tran 1n` 2.0297 V in 9.6 s. The time step of every deck is in
`doc/tstep.md` (note 18).

## 18. Tests of a Tcl proc passed on errors
Cause: `tclsh` reading its script from standard input carries on after an error and exits 0, so
the strap-resistance proc's refusals of garbled input looked like passes (11 of 17 tests).
Fix: each case is written to a file and run as `tclsh case.tcl`.

## 19. Time steps (R12)
`scripts/tstep_compare.sh` ran each transient deck at tt on the extracted leaves at three steps a
decade apart (`doc/tstep.md`). Each deck keeps the coarsest step whose figures move less than 1 %
against the tenfold finer one: hbm, hbmopen and hbminv 10n (worst 0.25 %, 7 s a run against 77 s
at 0.1n); step and latchon 100n; por, pupfire and enpuptied 50n; por1us 5n (50n moved its peak by
3.1 %). Two figures sit at the solver's floor and move by more at every step, so their decks keep
the step they had: leak's vcap_mv (1 to 1.5 nV across Mcap, against a 50 mV limit; the current
moves 0.05 %), 50n; enpup's id_after_ua (0.04 to 0.07 uA, against a 100 uA limit; its other figures
move 0.1 %), 5n.

## 20. A model parameter that ngspice ignored
Cause: the fit gained a second mobility term (theta2) before the Verilog-A model did. ngspice
printed "unrecognized parameter - ignored" for the `.model` card and ran the model without it, and
the 2 kV comparison still read 5.3 % worst.
Fix: theta2 went into `model/lois_clamp.va`. `model/run.py` now fails a run whose log holds
"unrecognized parameter" or an unavailable vector.

## 21. RG measured through a forward-biased junction
Cause: the driver bench first read RG with the rail at 0 V and g at 0.2 V. The driver PMOS's drain
junction (g to its n-well on the rail) was then forward biased, so RG read 280 kOhm against
309 kOhm. Taking that current away from the pull-down curves left the NMOS fit 21 times off at a
0.4 V rail.
Fix: `benches/model_drv.sp` reads RG with the rail and g both at 0.2 V and b at 0 V. The PMOS has no
drain-source voltage and its junction sits at 0 V. RG now reads 308.9 kOhm at tt.

## 22. The model's fault: the BigFET drawn with two of its six rows
`tests/faults/bigfet_two_rows.patch` sets the layout script's row count to 2 and drops M5..M12
from the schematic. LVS still matches and the extracted BigFET has 200 fingers.

Two other row counts were tried first:
- Three rows put a drain bar on the source ring. The bars alternate S D S D from the bottom, so an
  odd count ends on the wrong net.
- Four rows raised ss_hot only to 2.893 V, under `hbm_peak`'s 3.3 V. Only the project's turn-on
  budget row caught it.

Figures at tt and ss_hot, clean against faulted (the transistors from `signoff sim
signoff/lois.toml hbm`, the model from `signoff sim signoff/lois.toml model`, in a clone with the
patch built):

| figure | tt, clean | tt, faulted | ss_hot, clean | ss_hot, faulted |
|---|---|---|---|---|
| transistors' 2 kV peak (extracted) | 2.050 V | 3.711 V | 2.377 V | 4.306 V |
| model's 2 kV peak | 2.056 V | 3.649 V | 2.387 V | 4.294 V |
| model's 3 kV peak | 2.508 V | 4.940 V | 2.936 V | 5.709 V |

The model follows the fault through its fits, so `model_agree` cannot catch it. `hbm_peak` does:
4.306 V at ss_hot in signoff run.

## 23. The model fired where the transistors did not, and the other way round (R14)
The first power-on comparison missed in three steps. Each cause and fix:

1. Cause: b's coupling to the rail was one capacitance, read with the driver PMOS inverted
   (1 pF). On a slow ramp b follows the rail and the PMOS is off, so the coupling is about half of
   that. The model held b up and g down: at ss_hot and 1 us it read 22.8 uA where the transistors
   read 1114 uA.
   Fix: the coupling is a C-V against v(vdd) - v(b) (`drv_cbv.dat`).
2. Cause: after step 1, ff_hot at 10 us read 45 uA against 15.4 uA. The driver's subthreshold
   slope came only from rails of 0.4 V and up.
   Fix: the driver's transfer curves (b swept at rails of 0.6, 1.32 and 2 V) joined the fit. The
   NMOS's curve is taken less its first point, RG's current.
3. Cause: ss_hot at 1 us, where the transistors partly fire, read 0.47 of their current. The
   BigFET's gate-drain capacitance had been a mean over 0 to 2 V.
   Fix: it falls with v(d) - v(g) like a junction (1.6 pF at 0 V, 1.1 pF at 4 V).

Every corner now matches at 1 and 10 us within a factor of 0.55 to 1.14 (`make records-model`,
`doc/records.md`).

## 24. The BigFET's fit missed the plateau by up to 10 %
Cause: the fit took a log residual over every point of the I-V grid. The grid is mostly
subthreshold points and high-drain points with a low gate, which a zap never visits. With the gate
on the drain (the plateau), the fitted current was 5 % high at 2.5 V and 12 % high at 3.5 V.
Fix:
- The fit keeps the region that a zap and a power-on visit: the drain at most 1.5 V above the gate,
  or at most 1.5 V.
- The diagonal weighs ten points.
- The mobility term has a square part.

The diagonal is now within 2.5 % above 1.5 V, and the plateau error is 0.6 % worst.

## 25. Records that no row gates: 4 kV at ss_hot, and the fastest safe rise time
- `make hbm-kv` at every corner: 4 kV at ss_hot reaches 3.480 V on the transistors, over 3.3 V.
  The earlier record ran only ss_cold and ff_hot and read 3.08 V worst. It is the plateau: the
  BigFET as a diode at 2.58 A, hot and slow.
- `make por-sweep`: at 5 us, ff_hot draws 107 uA. The fastest safe rise time is therefore 10 us,
  the specification's own ramp.

Neither is a row of the specification: `hbm_peak` is at 2 kV and `por_peak` at 10 us. The lever for
both is the BigFET's width, against leakage at ff_hot (the central trade of the architecture).
Neither is fixed. Both are written in the datasheet.

## 26. Time steps of the power-on deck and of the zap's spike
`tstep_compare.sh` checked the por deck's 50n step only at tt. At ff_hot it moved the 10 us peak by
1.3 % against a tenfold finer step.
Fix: `benches/por.sp` now steps at ramp_us / 500, which is 20n at 10 us: 15.572 uA against
15.602 uA at 2n (0.2 %). `benches/model_por.sp` uses the same step.

The hbm decks' 10n step was judged on the overall peak, which at tt is the plateau. On the spike,
`.tran 1n` against `.tran 10n` moved the transistors by at most 0.06 % (ss_cold 2.2010 against
2.1997 V) and the model by 0.07 % (`signoff sim signoff/lois.toml model`, every corner, in a clone
with both decks at 1n).

## 27. The BigFET's gate bus: 8.4 ohm at 125 C against 2 ohm (R34)
The gate bus as first drawn joined each row's two Metal1 bars (0.21 um) at the row ends, through
one Via1 cut each, to 0.6 um Metal2 strips, and those to port g at the middle of a 0.5 um Metal2
bar over the bottom ring. From that geometry, with `layout/strap_res.tcl`'s spreading models and
the kit's poly figures, it was 8.4 ohm at 125 C: the bottom bar 3.8 and the two strips 1.7 ohm at
27 C. The capacitance-only extraction could not see it.
Fix: a Metal2 lane under each gap between rows (beside the source ties, where a ptap row has one,
two narrow parts), Via1 all along each row's Metal1 bars (widened to 0.385 um), and all lanes run
left into a 9.1 um Metal2 column under the drain spine, with port g at its middle; the cell's
outline is unchanged (7,417 um2). `make layout` prints 0.4866 ohm for the bus and 1.1844 ohm for
an estimated top-cell route (Metal2, 10 by 100 um), 1.6710 ohm in all, which `rstrap_g` puts in
series on g. `signoff run signoff/lois_bigfet.toml` passes. The bus adds 0.29 pF of extracted
wiring capacitance on g (g to s 0.64 to 0.87 pF, g to d 0.23 to 0.29 pF). At ss_cold the `hbm` peak
went from 2.1997 to 2.2128 V with the new bus alone and to 2.2150 V with `rstrap_g` as well.

## 28. The detector decided by level, not by slope (R28, R29)
Found by review (`doc/design_review.rst`, R28 and R29), measured on the landed clamp: a 1 us
power-up fired it at the hot corners (18.9 mA at ff_hot), because b, made heavy by MCB (7 pF) for
the turn-on, lagged the rail and the 8:1 driver resolved the lag as on; and a second zap from the
0.95 V that the first left at ss_cold reached 14.1 V, because INV_A's NMOS, its gate near 1 V,
pulled trig back down and the latch never held.
Fix: a slope detector in `lois_fci`: CS (MIM, vdd to s), RS (rhigh, s to vss, about 35 ns with
CS and MS's gate) and MS (200 um, b to vss, gate s). A zap lifts s near the rail from any starting
level, MS pulls b down, the driver fires and a, dragged down with b through Mcap, sets the latch;
the RC time-out then ends the hold as before. MCB is gone, so b is light and follows a 1 us ramp.
The keeper holds s low through MK3 when en_n is high. Figures in the README and datasheet, from the
runs they name.

## 29. Sizing the slope detector: what did not work
All on the schematic view, with the decks of `benches/` and the corner headers that signoff writes,
sizes changed in a scratch copy of the netlists:
- MS 10 um with a 5 x 5 um hv MOS capacitor and no MCB: the unpowered 2 kV zap reached 4.8 V at tt
  and 13.7 V at ss_hot. Cause: without MCB, b follows the rail through the driver PMOS's gate
  (about 1.6 pF), and a 10 um MS cannot sink that; s also rose late (next item).
- CS as an hv NMOS capacitor (gate on vdd) of 20 x 20 um: the first zap rose to 2.71 V at ss_cold
  against 2.09 V with MIM. Cause: from 0 V the MOS capacitor is in depletion until the rail passes
  its threshold, so s lags exactly when it is needed. Fix: CS is MIM (`cap_cmim`), linear from 0 V.
- MIM 18 x 18 um with MS 200 um: a zap onto a rail left at 0.95 V reached 3.23 V at ss_hot. Cause:
  MS's gate loads s, so the swing on s is CS's share. Fix: 25 x 25 um (2.83 V there).
- RS 2 um (about 6 kOhm): the powered zap at ss_hot 2.98 V against 2.84 V at 8 um (the time
  constant, about 9 against 35 ns, was too short to keep s up through the zap's edge). The powered
  step leaves g at 7 mV worst at 8 um (bench `step`), so the longer one costs nothing there.

## 30. The hold ended early at ss_hot once b and trig were light
With MCB gone and RT moved from 2000 um of rppd to rhigh, the 2 kV zap at ss_hot let go at about
0.7 us with the rail at 0.75 V and charge still coming, and the rail rose again to 3.85 V (RT
490 um, which is RT's rppd value at ss_hot; schematic view). Cause: at the end of the hold trig falls
as INV_A's PMOS weakens on the collapsing rail; the old cell slowed that fall with the rppd's own
capacitance on trig (about 0.2 pF) and with MCB on b, and the new one did not: a 0.2 pF wire load
on trig alone restored the hold. Fix, by design rather than by parasitics: CT, a 10 x 10 um hv
MOS capacitor on trig (about 0.44 pF once trig is high), and MPF at 0.9 um, which slows b's rise
when trig falls. Before a second zap at ss_hot the rail is then at 0.07 V (0.55 V with MPF at
0.45 um, CT 12 um and the driver at 600 um; 1.35 V with RT 314 um, CT 8 um and MK1 at 20 um;
bench `hbm2`).

## 31. A fast power-up with en_n high fired through the slope detector
With the slope detector in place, `enpup` (en_n high from its own source, then a 5 ns power-up)
read 47 mA 50 ns after the edge at tt (limit 100 uA). Cause: MS pulled b down through the edge and
the driver lifted g against MK1; a 10 um MK2 held trig but not b (44 mA). Fix: MK3 (4 um, gate
dis) holds s at vss while en_n is high, so the slope detector cannot act; `lois_keep` and `lois_fci`
gained the port s. enpup then reads 0.33 uA worst (ff_hot).

## 32. A negative zap reached -3.56 V at ss_hot (R30)
The landed clamp, zapped at -2 kV (bench `hbmneg`), reached -3.56 V at ss_hot against the row's
-3.3 V. Cause: with the rail below vss, the BigFET conducts in reverse with vss as its drain, and
its gate drive is g less the rail; MPD's drain junction (g to its n-well on the rail) drags g down
with the rail, to -1.4 V. Fix: MGN, a 100 um gate-grounded hv NMOS from g to vss, whose channel
turns on once g is a threshold below vss and holds it there: -3.23 V drawn as 10 fingers of 10 um
(schematic view; as 2 fingers of 50 um -3.14 V, as one -3.11 V, 200 um in 10 fingers -3.10 V; the
kit's hv model gives each instance a body network that grows with its finger count, which is the
likely reason, not proven here). MK1's drain junction helps the same way: with MK1 at 20 um the
rail reached -3.33 V. On the extracted leaves MGN at 100 um read -3.236 V at ss_hot, 64 mV from
the row (`signoff run signoff/lois.toml`); MGN is 200 um in 20 fingers for the margin (schematic
view -3.13 V).

## 33. The model's fit of b failed once MCB was gone
`model` stopped at tt with "fit b_cv: worst error 0.141 past 0.08": b's capacitance to vss was
MCB's C-V, one upward step, and is now the junctions of MS and INV_FB, which fall with b's voltage.
Fix: b's C-V in `model/lois_clamp.va` takes the same two-step form as Mcap's (a step up and a step
down), fitted with `fit_csteps(steps=2)`.

## 34. The driver's ntap ring drawn tighter: pSD.e, pSD.d1, Act.b and Gat.d
To take the driver's row down to the height of MPD's ring, the ring's inner edges were first put
0.2 um above MPD's diffusion and 0.13 um below its gate contacts. DRC refused the top side: Act.b
(0.205 um to the diffusion), Gat.d on all 80 poly ends (0.025 um), and pSD.e with pSD.d1. Cause:
the hv PMOS's pSD reaches 0.40 um past its diffusion (pSD.i1), so it lay over the ring's N+ and
was read as an abutted tie. Fix: the ring's top inner edge 0.035 um above that pSD (pSD.d1 asks
0.03); the bottom side passed as first drawn. The row is 14.33 um tall (14.9 with the old ring),
the cell 1,365.8 um2 (`signoff run signoff/lois_drv.toml`); with MGN at 200 um (note 32) it is
1,484.7 um2.

## 35. The keeper redrawn: gate pads under Metal1's least area, and a Via1 on a bare pad
`lois_keep` redrawn for rhigh and MK3 (417.1 um2, was 1,566): MK1 and the small device that holds
MNG, MK2 and MK3 are generated with `viagate 0`, so that no Metal2 gate pad is left under Metal2's
least area. DRC then refused 16 shapes on M1.d (Metal1 at least 0.09 um2) and one Via1 on V1.c and
V1.c1. Cause: with no via the generator's gate pads are 0.41 x 0.16 um (0.066 um2), and MK1's top
pads, the small device's unused pads and RF's bare foot (en_n) stood alone; MNG's gate Via1 sat on
one such 0.16 um pad. Fix: every row of pads joined by a 0.21 um Metal1 bar (0.185 um from the
strips' ends and from the ring), MNG's two pads widened to 0.78 x 0.21 um over the strips' ends,
and en_n's foot lengthened to 0.41 um. `signoff run signoff/lois_keep.toml`: keep_pull 982.7 uA at
ss_cold (2,623 at tt, 3,717 at ff_hot), SIGNOFF PASS.

## 36. The RC's own n-well tap stood too close to Mcap's gate pads (M1.e)
`lois_rc` redrawn with R in 13 segments of 61.54 um beside Mcap and Mcap without its guard ring,
with one n+ tap strip on the side facing R (2,018.4 um2, was 2,702). DRC refused the strip on M1.e
at two places along Mcap's gate pads. Cause: its Metal1 was drawn 0.44 um wide, 0.185 um from the
30 um pads, and Metal1 wider than 0.3 um over a parallel run of more than 1 um asks 0.22 um. Fix:
the strip's Metal1 0.29 um wide, as the generator's ring keeps its own. mcap_c0 2.12 to 2.37 pF
over the three corners, SIGNOFF PASS, and the fault mcap_well_to_vdd still fails LVS.

## 37. A planted fault on the slope detector could not be read
Tried as a third circuit fault: MS's gate on vss, the same slip in `xschem/lois_fci.sch` and
`layout/lois_fci.tcl`, to fail `hbm_twice`. LVS matched in the patched copy, but with nothing
pulling b down the 2 kV zap is not clamped, the rail climbs past the kit's hv models' range and
ngspice stops with "timestep too small" near 3 ns at every corner: the row gives no value, which
signoff rightly counts as an error, not a catch. MS drawn with 4 of its 20 fingers (40 um) is still
caught by nothing: the second zap reads 2.90 V at ss_cold (schematic view), under 3.3 V. The fault
was left out; the slope detector is guarded by the rows `hbm_twice`, `hbm_peak` and `hbm_margin`
on the circuit as drawn.

## 38. The step deck's time step, once g moved on the step
`scripts/tstep_compare.sh` (doc/tstep.md) on the slope-detector circuit: at the deck's 100n step
the step's g_max_v (5.33 mV at tt) moved by 1.23 % against 10n, over the 1 % rule, now that the
slope detector answers the step's 10 ns edge. Fix: `benches/step.sp` runs at `.tran 10n`
(0.04 % against 1n; 9.0 s against 6.6 s a run).

## 39. The merged extraction against signoff's per-finger one, rerun on the redrawn leaves
`signoff sim signoff/lois.toml hbm --corner tt --samples 0` on the merged netlists (as signed off):
2.0520 V; the same in a copy of the tree whose signoff/lois.toml drops the `extracted` lines, so
that signoff extracts every leaf itself, one device a finger (663 hv NMOS instances): 2.0502 V.
The merged view reads 0.09 % above, within the 1 % of R12; 4.9 s against 13.3 s a run.

## 40. The model's fit of b depended on the numeric library
A fresh clone run with the machine's OpenBLAS settings left out read `model_agree` 0.61 % at
ff_cold where `make test` had read 0.53 %: b's C-V, fitted with an upward and a downward step
(note 33), has no upward step in its table, so the fit's upward term was ill set and landed
elsewhere with another BLAS kernel (c_b1 2.3e-14 against 6.2e-16 F, the worst error 1.7 % against
0.18 %). Fix: `fit_csteps(steps="down")` fits a constant and one downward step, c_b1 = 0
(`tests/test_model_fit.py` has its known answer); the command bench `model` now gives the same
figures to six digits with and without those settings (tt, ss_hot and ff_cold compared).

## 41. The TLP sweep stopped before its first run, and the TLP deck's time step
`make tlp` first ran all five corners in one `signoff sim ... tlp --corner tt,ss_hot,... --at
tlp_v=...` and got no figure at all: signoff refuses to run one deck at corners of different vdd
unless the deck uses {vdd} or a row gives the reason, and bench `tlp` has no row and no supply (the
pulse alone sets the rail). Fix: `scripts/tlp.tcl` runs one corner a call, the levels two at once;
the whole target takes about a minute. Each level that the failed run left without figures was
written down as failed in the record, and the target failed, as it should.

Time step, from `signoff sim signoff/lois.toml tlp --corner tt --at tlp_v=6,130 -j 1` with the deck's
`.tran` step set to 10n, 1n and 0.1n (0.1 and 2.5 A): at 2.5 A v_avg_v 2.939 V, i_avg_a 2.5412 A
and id_avg_a 2.5412 A at all three, peak_v 2.9588 V at 10n against 2.9589 V at 1n (0.003 %); at
0.1 A the same to the five digits printed, but peak_v 1.1625 V at 1n against 1.1628 V at 0.1n
(0.03 %). The deck keeps `.tran 10n 150n`: ngspice caps the step at a fiftieth of the run (3 ns)
as well, and the solver's own control sets it below that (236 points at 10n, 316 at 1n, 1605 at
0.1n). Each call of two runs took 8 to 10 s, most of it the call's set-up of the netlists.

## 42. The top cell's first supply stacks had no TopVia2
The first `layout/lois_clamp.tcl` dropped R's vdd end and fci's and the keeper's vss to their
straps through stacks 1.7 um tall. Magic lays TopVia2 cuts (0.9 um) 0.5 um inside the via area,
so 1.7 um holds none: `signoff run signoff/lois_clamp.toml --only drc,lvs` found R's vdd end on a
net of its own ("port vdd lacks 1 rppd end"). The vss stacks were as empty, and LVS did not see
it, because every vss tap also reaches the substrate and the extraction joins them there. Fix:
every stack at least 2.2 um tall, and the cuts of each level counted in the GDS (at least one
TopVia2 in each, three to nine in the vss stacks); the driver's vdd stack reaches over the g trunk
and up the driver (y 73.5 to 84.8) for more cuts: 0.56 ohm from the pin to its bus at 125 C,
printed by the script (about 15 mV at the 28 mA that charges g at the spike).

## 43. fci's vdd plate reached through its tab: TopMetal1 beside the MIM
fci's TopMetal1 plate (vdd) lies over its MIM but for a tab 1.64 um tall at its top left, too
narrow for TopVia2. The first try painted TopMetal1 and TopVia2 over x 7 to 12.1 of the cell down
its left side: MIM.e (TopMetal1 0.6 um from the MIM) and TM1.b failed at x 12.35, where the new
TopMetal1 stood 0.5 um from the MIM and made a notch with the plate. Fix: the tab widened to the
left, under the vdd strap (x 1.5 to 7.1, y 23.4 to 27.15 of the cell), with TopVia2 there.

## 44. Via pads wider than the strips they land on
A 0.6 um Metal2 pad round a Via2 on the keeper's 0.2 um trig and s strips stood past the strip's
end by 0.06 um (M2.b, notch), and the pad of R's vss Via2 reached 0.05 um past the macro's edge,
beside the 0.5 um Metal2 under it (M2.b). Fix: a landing on a leaf's strip gets no lower pad (the
strip is the pad), and the Via2 on R's vss pad sits inside it.

## 45. The macro's row read 3 % above the estimated clamp
`hbm_top` on the extracted top cell read 2.1132 V at tt and `hbm` of signoff/lois.toml 2.0508 V. The
wiring was not the cause: the same deck on the top cell's schematic view read 2.1148 V. The flat
netlist takes the ESD path's metal (0.1046 ohm) only at its pins, so the trigger, and with it g,
sits behind the drain strap, 1.29 A x 0.0524 ohm = 68 mV lower; in the layout, and in the
estimated clamp, the driver takes vdd from the pin. Removing the straps from the deck read 1.981 V.
The row keeps the straps at the pins (the pessimistic side, 0.64 V under 2.9 V). The comparison of
the two views is made alike: `hbm_top_est` sets up the estimated clamp as `hbm_top` sets up the
drawn one, and `make top-agree` records 2.1151 against 2.1132 V, 0.09 % (`doc/top_agree.md`).

## 46. The first wire-load count took the BigFET's source for the net s
`scripts/wire_loads.py` first summed each leaf's capacitance by port name: the BigFET's port s is
its source (vss), so the net s read 45.5 fF in the top against 1,997 fF in the leaves. Fix: the
leaves' ports are mapped onto the top's nets through the instance lines of
spice/lois_clamp_drawn.spice (`tests/test_wire_loads.py` has a port that maps to another net).

## 47. The landed circuit holds the rail down after a supply glitch
`make glitch-sweep GLITCH=landed` (doc/glitch_sweep.md) steps the glitch on the rail at 1.32 V from
0.5 to 2.0 V. From 0.9 V at ff_hot, 1.0 V at ff_cold, 1.1 V at tt and ss_hot and 1.2 V at ss_cold
the glitch fires the trigger and the latch holds the BigFET on until the RC times out: 635 to
2,250 ns above 1 mA, drawing more than the 10 Ohm feed gives, so the rail falls to 0.74 to 0.88 V,
under the 1.08 V floor (rows glitch_sag at 1.0 V and glitch_sag_tall at 1.5 V). At ff_hot the hold
outlasts the microsecond after the glitch: 54 mA then (row glitch_after). Below those heights the
BigFET conducts for 6 ns at the most. Cause: the latch that keeps the BigFET on through a zap cannot
tell a zap from a glitch on a powered rail, whose source then feeds the BigFET. Fix: not found;
six recorded attempts and what they show are note 50, and a redesign would be recorded beside
this one (`make glitch-sweep GLITCH=redesign`).

## 48. The glitch record's first tables lost their digits
The first `scripts/glitch_sweep.tcl` wrote a table cell as `[expr {$bold ? "**$cell**" : $cell}]`:
expr reads the formatted 1.320 back as a number and gives 1.32, so the plain cells lost the digits
that sig4 had written and the bold ones kept them. tests/test_glitch_sweep.py's known table caught
it. Fix: an `if` sets the bold cell; the cell is never passed through expr.

## 49. The model on a powered rail: the glitch's threshold at ff_cold
The model bench runs the supply glitch (1.0 and 1.5 V onto 1.32 V through 10 Ohm) and the zap onto
the rail fed from a source that cannot sink on the model (`benches/model_glitch.sp`,
`model_hbmpwr.sp`) beside the transistors' `glitch.sp` and `hbmpwr.sp`. The model has every device
of the leaves, the slope detector (CS, RS, MS) and the INV_A/INV_FB latch among them, and follows
them on the powered rail: the two glitch decks, swept once from 0.5 to 2.0 V by 0.1 V outside the records, fire from
the same step at tt (1.1 V), ff_hot (0.9 V), ss_hot (1.1 V) and ss_cold (1.2 V); once fired, the
model's rail dips 10 to 27 mV lower and its hold (BigFET over 1 mA) ends 1 to 10 % sooner (882
against 886 ns at tt, 2.02 against 2.23 us at ff_hot, 1.5 V); the powered zap peaks within 1.5 %
at all five corners (2.973 against 3.001 V at tt). What it does not follow: just under the
threshold its gate rises less (0.40 against 0.83 V at tt, 1.0 V), and at ff_cold the threshold
falls on 1.0 V. There the transistors fire and latch (trig 0.94 V, b 0 V, hold 980 ns, the rail
down to 0.770 V); the model fires without setting the latch (trig 0.31 V, b 0.3 to 0.5 V), so its
driver pulls g down with the falling rail more weakly at the glitch's end, the BigFET draws more,
the rail dips to 0.575 V and the clamp lets go after 281 ns. Not fixed: the fit and the equations
stand; glitch_model_sag_v at ff_cold reads the model's threshold, not the circuit's.

## 50. A hold that ends with the event: six attempts, none kept
Rows glitch_sag, glitch_sag_tall and glitch_after (note 47) ask the latch's hold to end with the
event on a powered rail, while hbm_powered (3.148 V at ss_hot on the landed circuit, 3.3 V
allowed), its one pulse and every unpowered row stay met. `scripts/attempts.sh glitch` records
six circuits (doc/attempts/glitch_N.spice, each a hand-written lois_trigger; glitch_N.txt, the
glitch at both heights and hbmpwr at every corner on the schematic view). All four split the
driver's input b from the latch node bm (Mcap's gate), so that b can move without undoing the
latch, and give the trigger a memory m of the rail: a 0.3/20 to 0.3/40 um hv PMOS (gate at vss)
into an hv MOS capacitor, several microseconds, which a 100 ns glitch or a zap barely moves. A
powered rail then has m near 1.32 V, an unpowered one near 0 V, so a level L = m + |Vtp| (0.4
to 0.7 V) sits above the supply on a powered rail and under it on an unpowered one, where the
zap's tail is not parked above 1.32 V (R38's parked tail does not arise).
- Attempt 1: MRB, 4 um, lifts b while vdd < m + |Vtp|. The slope detector's MS (150 um) keeps b
  down for tens of ns and the rail re-fires it each time it recovers: +1.5 V still sags to 0.63 V
  (ff_hot), the powered zap peaks at 3.63 V with 3 to 6 pulses.
- Attempt 2: the comparator also gates b's pull-downs (MS and the latch's MNB through MXB). MXB's
  100 um gate slows the comparator: the zap fires late (5.1 V at ss_hot) and the glitch still
  sags to 0.58 V.
- Attempt 3: b's pull-downs stop at m + |Vtp| (a PMOS with its gate on m) on a powered rail. No
  glitch can surge (1.319 V at every corner, both heights) and the hold lets go with the glitch,
  but the driver then conducts only above m + 2|Vtp|: the powered zap reaches 6.3 V (tt), and
  four of five runs do not converge.
- Attempt 4: MS on b cut to 30 um, so that a glitch's s (0.7 to 1 V) pulls b slowly and a zap's
  (1 to 2.5 V) fast; MRB 20 um and a 20 um MR on g. +1.0 V is met at every corner and so is
  glitch_after, but +1.5 V sags to 0.73 V (tt) and the powered zap's spike reaches 4.1 to 4.7 V,
  then the rail rings in a release and re-engage cycle (about 30 pulses).
- Attempt 5: no loop gain at all. On a powered rail (p = not m low) MPD is never fired; the latch
  instead closes MPKS onto MPK, a 400 um PMOS whose gate is m, so that g follows the rail only
  above m + |Vtp|, against a resistive pull-down (MNK1/MNK2, gates trig and m): a diode-connected
  BigFET with its knee above the supply. Every glitch row is met at every corner (1.320 V), but
  MPK's gate capacitance (about 0.5 pF against m's 1 pF) drags m up with the zap's rail, from
  1.32 to 2.8 V, and the knee with it: the powered zap reaches 6.1 to 6.5 V, and three of five
  runs do not converge.
- Attempt 6: attempt 5 with the memory's capacitor at 35 x 35 um, about 5 pF, which the macro has
  no room for. m now holds; every glitch row is met again, the powered zap keeps one pulse and
  every run converges, but it peaks at 4.1 to 4.6 V: the knee driver, 400 um behind a 400 um
  switch that closes only once the latch has set, is slower and weaker at the zap's edge than
  MPD (800 um, fired by the slope detector directly).
What they show. Once the BigFET fires fully on a glitch the rail falls at 1 to 5 V/ns (the BigFET
at g near 1.2 V draws 0.3 to 0.5 A out of 100 pF), so a release acting at L must act within about
0.3 ns, while g still carries the charge that the driver's 800 um PMOS gave it; b meanwhile
follows the falling rail through that PMOS's gate capacitance to below 0 V. A release slower than
that leaves the sag; one fast enough and strong enough to win is a regulator of the powered zap's
tail too, and with the rail's 100 pF fed from the zap's current source a loop gain much above 1
around the BigFET's 2 to 4 A/V does not settle (attempt 4's ringing). The landed circuit's own
gate drive, g following the rail (a diode-connected BigFET, gain 1), is what keeps the zap stable.
Attempts 5 and 6 show the other half: a knee taken from a memory holds only while the memory's
capacitor dwarfs every gate that reads it (several pF), and the knee driver must be as strong and
as early at the zap's edge as MPD is now. Routes not yet tried, for the next round: the knee on
MPD itself (MPD's gate held at m once fired on a powered rail, through a buffer of m rather than
into it), so that the driver that carries the zap's spike is the same one that stops at the knee;
and a floor on b that holds only until the rail has passed a second level above the tallest
glitch, once the powered zap's peak has the margin that this needs. Either needs room that the
macro (13,989 of 14,000 um2) does not have today. The product keeps the landed circuit; the three rows stay
pending with the landed circuit's figures.

## 51. The kit's RC clamp on the glitch: a bench that did not finish
The datasheet sets LOIS's glitch figures beside the kit's RC-triggered supply clamp
(sg13g2_IOPadVdd). A command bench ran the glitch deck on the kit's I/O netlist through each
corner's header. First cause of failure: the kit's resistors take their substrate terminal on a
node sub! that the netlist leaves open, so the operating point was singular and each run ground
on for tens of minutes; tying sub! to ground fixed it. Second: from the operating point, +1.0 V
finished in seconds, but +1.5 V at tt and ff_hot did not finish in 10 minutes, with the run
window cut to 3 us and the time step to 1 ns as well. No fix was found in the time given to it,
so the bench was dropped; the datasheet quoted the plan's measured figure for the kit's clamp at
+1.0 V and said that it was not this project's run. Since note 58 the datasheet gives the
project's own run of the kit's clamp instead, and that figure is gone.

## 52. Model cards that changed with the host
signoff's rebuilt check compares the committed cards with the model bench's byte for byte. On a
fresh clone on an AMD EPYC host (numpy 2.4.6, scipy 1.17.1, OpenBLAS 0.3.31 choosing its kernel at
run time) all five differed from the committed ones: `f_lambda` and `n_lambda` near 1e-19, and
`f_theta` in its sixth digit; `OPENBLAS_CORETYPE=SkylakeX` changed `f_lambda` again. Rebuilt here
with the landed fit (this host also exports `OPENBLAS_CORETYPE=Haswell`), the tt card read
`f_lambda=2.58864e-19` against the committed `2.68923e-19`, as on that host (R44).
Causes, read in model/fit.py: every `least_squares` stopped at scipy's default tolerances (1e-8),
where a fit in farads is dominated by its volts (xtol is relative to the whole parameter vector),
so the sixth digit of the C-V fits and of theta was the stopping point, not the optimum; and a
parameter held at its lower bound of 0 came back as whatever trf's strictly feasible iterate left
(1e-24 to 1e-19), which the card prints as a number.
Fix: `fit.solve` runs trf to a few ulp (ftol, xtol and gtol 4 eps, 20,000 evaluations at most; a
fit that ends any other way fails) and snaps a parameter within 1e-9 of its bounds' span onto the
bound; model/run.py pins its arithmetic before numpy loads (OpenBLAS's Prescott kernel, which every
x86-64 host runs, on one thread; every optional numpy dispatch target off, so only its x86-64-v2
baseline runs), whatever the caller has set; CI installs numpy 2.4.6 and scipy 1.17.1. Fewer
printed digits would not have helped (R44). The bench keeps each corner's block tables in
build/model/fitdata/, and `run.py --refit` fits them again without simulating.
Check (this host, the same block tables of `make model-cards` fitted again): with the landed fit,
the SkylakeX and Prescott kernels changed two to five parameters of every corner's card against
Haswell (tt under SkylakeX: `f_lambda=2.08166e-18`, the figure seen on the other host); with the fit run to its
optimum but the arithmetic left to the caller, still one or two (`f_pb`, `n_theta2`, `c_vb2`: the
pb-mj and theta-theta2 pairs are ill-conditioned, about 1e-8 relative between kernels); with the
pins, the same bytes at every corner under every kernel, with one to eight threads and numpy's
AVX2 and AVX-512 paths asked for (`tests/test_card_generator.py`, 15 refits). The same tables
fitted in pF and in F now agree to 1e-10, against 1e-6 before (`tests/test_model_fit.py`).
Not checked here: a second host. The fit's inputs are ngspice's tables as wrdata prints them;
their last bits could still differ on a host whose libm takes other code paths (every x86-64
host with FMA and AVX2 takes the same ones), and were not rounded further.

## 53. Route 7: Cb's value, area and place, fixed before the attempts
Route 7 gives the driver's input b a capacitance Cb of its own to vss and a pull-up RB from vdd,
so that on a 1 ns edge b keeps near its level before the edge and MPD (gate b) clamps the rail's
excursion at that level plus |Vtp| (a knee against MND) before the slope detector's s can set
the latch. Cb is set by the share of a fast excursion that b may follow, not by MPD's gate
alone. On the landed circuit b follows about 0.65 of a 1 ns excursion (MPD's 2.07 pF of gate
against about 0.5 pF of its own), so MPD sees a third of it and waits for MS. The hv PMOS's
|Vtp| is 0.7 to 0.9 V on these runs (g starts to rise at that Vsg), and the glitch's s (about 0.8
of the excursion) starts to pull b at about 0.9 to 1.0 V, an excursion of about 1.1 to 1.2 V: the
knee must open MPD under that, so b may follow at most about 0.2 of the excursion, which takes Cb
near three times MPD's gate. The sweep agrees (attempt 7's circuit, schematic, +1.5 V glitch, tt
and ff_hot): Cb 2.1 pF lets the rail fall to 0.94 V, 3.2 pF to 1.313 V, 4.3 pF and 6.2 pF hold
1.320 V. Cb = 6.2 pF: 27 fingers of sg13_hv_nmos 10 x 5 um, gate b, drain, source and body on vss;
its C-V in the kit is 5.8 pF at 1.32 V and 1.9 pF near 0 V, where the channel is depleted; with
it b follows about 0.15 of a 1 ns excursion. It is 1,350 um2 of hv gate (about 4.65 fF/um2) and
about 1,800 to 2,000 um2 drawn with its S/D contacts and ptap ring (an estimate: not drawn). The
hv oxide holds vdd in standby as CT and CF do. Its place is lois_drv, beside MPD's gate fingers,
whose Metal5 riser is b. The core's four cells are 4,988 um2 of their 6,000 um2 budget and the
macro 13,989 of 14,000 um2 (`macro_area` stays a gate), so about 1,900 um2 must come out of the
core before it can be drawn. Candidates are the area under CS's MIM, and the 1,584 um2 between the
leaves, where only the upper-metal supply straps run. RB starts at R.Cb near 30 ns (4.8 kOhm of
rhigh, 1 x 3.3 um). First mistake: the first Cb was written w=10e-6 with ng=27, 0.23 pF. In the
kit's wrapper w is the total width, as in the leaves (MS: w=200e-6 ng=20). A C-V check of the
capacitor alone caught it before any record.
Baseline: `scripts/attempts.sh glitch 0` (doc/attempts/glitch_0.txt) runs the landed trigger
through the benches of route 7's records on the schematic view. There hbm_powered reads 3.041 V
(tt), 3.195 (ss_hot), 3.110 (ss_cold), 2.977 (ff_hot) and 2.916 (ff_cold), 0.03 to 0.05 V above
the extracted figures (3.001 to 3.147 V). por1us now prints b's share of the rail at g's peak:
0.80 (ff_hot) to 0.84 (ss_cold) on the schematic, not the 0.65 that review row R41 estimated.

## 54. Route 7, attempt 7: Cb holds b where MS can no longer set the latch
doc/attempts/glitch_7.{spice,txt}: the landed trigger with Cb (6.2 pF) and RB (4.8 kOhm), as note 53
sets them. The knee works: the three glitch rows are met at every corner (1.320 V at both heights,
0.33 uA after), step and por1us keep their rows (g_max_v at most 8 mV; b's share at g's peak 0.95 to
0.97), and hbm_neg_* are met. But no powered or unpowered zap finishes: hbmpwr stops at every corner
0.56 to 0.63 us into the zap, hbm at four corners (at ff_cold it ends at 9.5 V), hbm2 at all five,
hbmopen and hbminv at four and three, and pup_fires misses at three corners. Cause, from the nodes
of the powered zap at tt: with Cb, MS pulls b only from 1.48 to about 0.8 V in the 0.4 ns that s
stands above 1 V, since it must now take Cb's charge. The rail's ring after the spike no longer
drags b below 0 V, as it did MPD's light gate on the landed circuit. a follows b through Mcap, and
INV_A under a 2 V rail reads a at 0.8 V as high: trig stops at 0.66 V and falls back, so the latch
is never set. INV_FB's PMOS (4/0.9 um, on while trig is low) and RB then lift b with the rail, the
knee with it, and the BigFET lets go while the zap still brings its charge: the rail runs to about
11 V, where the runs stop. A knee that lasts 30 ns does not carry a zap that lasts microseconds; the
latch must set from the knee's state. Fix tried next: attempt 8.

## 55. Route 7, attempt 8: the latch sets, and lets go too early
doc/attempts/glitch_8.{spice,txt}: attempt 7 with a latch that sets on the powered zap: INV_A's
PMOS 10 -> 30 um (a higher trip, so that a at 0.8 V under a 2 V rail reads low; 50 um also sets
the latch on the +1.5 V glitch at ss_hot and ff_hot), INV_FB's PMOS 4/0.9 -> 1/2 um and RB 4.8 ->
50 kOhm (INV_FB's NMOS then wins at trig near its threshold), INV_FB's NMOS 10 -> 20 um. The
glitch rows stay met at every corner. The powered zap sets the latch with one pulse, and its spike
falls under the landed one at four corners (2.972 V at tt, 3.086 at ss_hot, 2.871 at ff_hot,
2.866 at ff_cold). But at ss_cold the rail climbs to 4.460 V after the hold, and the unpowered
zap at ss_hot peaks at 3.342 V after its hold (hbm_peak, hbm_margin, hbm_after, hbmopen_peak and
hbminv_peak missed there; hbm2 stops at ss_hot). enpup_off also misses at two corners (53 mA at
ff_hot). Cause: with b held near its level by Cb, the latch starts from a at about 0.1 V instead
of -0.5 V. The hold ends when R lifts a to INV_A's trip, which falls with the rail. That comes
after 0.82 to 0.89 us, not after 1.0 to 1.35 us as on the landed circuit, while the zap still
brings about 1 mA. INV_FB's PMOS and RB lift b and the knee faster than the rail falls, so the
BigFET lets go, and the zap's rest (about 0.15 nC, 1.5 V on 100 pF) lands on a rail that nothing
drains. On enpup, the keeper's 2 um MK2 cannot hold trig against a 30 um MPA once Cb keeps b and
a low on a 5 ns power-up. A longer R (1,200 and 1,600 um of rppd, tried on attempt 9's circuit)
does not move the release (the trip falls with the rail).
Fix tried next: b rises slowly after the release (attempt 9).

## 56. Route 7, attempt 9: the 1 us power-up and the zap's tail ask opposite things of RB
doc/attempts/glitch_9.{spice,txt}: attempt 8 with INV_FB's PMOS 1/5 um and RB 100 kOhm, so that b
rises slowly after the release and the knee keeps draining the rail. The glitch rows are met at
every corner (1.320 V, at most 0.33 uA after; g rings down from 1.05 V in two damped swings over
10 ns at ff_hot, +1.5 V). hbm_powered falls at every corner with one pulse: 2.969 V (tt), 3.084
(ss_hot, the worst, against 3.195 V for the landed trigger on the schematic), 3.057 (ss_cold),
2.870 (ff_hot), 2.864 (ff_cold). step, por1us (19.7 uA at ff_hot, b's share 0.63 there),
hbmneg, hbmopen, hbminv, latchon, pupfire and por keep their rows. It leaves three met rows at
ss_hot: hbm_after (1.712 V against 1.32), hbm_twice (3.472 V against 3.3, from a rail left at
1.69 V) and enpup_off (41 mA at ss_hot, 53 mA at ff_hot, as in attempt 8). Cause: the zap's tail
after a hold that ends at 1.07 us (1.35 us on the landed circuit) needs b to rise slowly, and the
1 us power-up needs b to follow the rail (MPD's Vsg at g's peak). On the schematic, RB 100, 140
and 200 kOhm give hbm_after at ss_hot 1.71, 1.24 and 0.85 V, and por_fast at ff_hot 20 uA, 1.85 mA
and 18 mA. Cb 4.3 pF with RB 200 and 280 kOhm gives the same cliff (0.54 and 9.0 mA). A 20 or
10 um MND, or a 10x stronger RG, does not open a window either (por_fast 0.2 to 12.7 mA at
ff_hot). No RB meets both rows, and the attempt is not adoptable: it lowers hbm_powered but
leaves met rows. What the three attempts show: Cb makes the knee, and the glitch rows are met
wherever b's pull-ups are slower than the edge. But the same Cb costs the latch its deep start
and its hold, and a pull-up that conducts from 0 V cannot be both fast for the power-up and slow
for the zap's tail. A route that keeps Cb needs a hold that does not start from b (the hold's
time-out set apart from a's start), and a keeper sized against the larger INV_A.

## 57. The records stopped at a failed transistor point
`make records-model` (scripts/records.tcl) set the model beside the transistor points that
`make hbm-kv` and `make por-sweep` wrote; a point whose run gave no figures is written "failed" in
those CSVs, and the script's arithmetic on it stopped the target with a Tcl error, before the
record was written and without naming the point. Cause: the transistor cells were read as numbers
with no check. Fix: the two CSVs are read first and checked, cell by cell: a number, or "failed",
or the target fails at once (a garbled or missing record, before the long runs). A failed point is
written as failed in records.md's tables, in model_hbm.csv and model_por.csv, and under the
plots (scripts/plot_records.py leaves it off and names it); the other points go on, and the
target ends non-zero naming every failed point. At 1 or 10 us a failed transistor point counts as
no match (R14). tests/test_records.py runs the script with stand-in signoff and ngspice on the
records in tests/cases/. Its known answer also caught a second slip: the model/transistor ratio
was a Tcl integer division when both figures were printed as integers (11 / 10 read 1.00); it is
now taken in floating point.

## 58. The kit's RC clamp on the glitch, run again: five of ten runs finish
Note 51's bench was dropped and the datasheet quoted a figure that no run of the project made.
benches/kit_glitch.sp now runs the kit's sg13g2_IOPadVdd (sub! tied to vss) on glitch.sp's own
stimulus, the 10 us ramp from 0 V included, reading the kit BigFET's drain current through a
zero-volt source; `make kit-glitch` runs it at every corner at +1.0 and +1.5 V (doc/kit_glitch.md).
A plain deck bench could not carry it: signoff takes every subckt that a deck instantiates for one
of the project's cells, so the bench is a command (scripts/kit_glitch_run.tcl) that includes the
corner's header, as the model bench does. First failure of the new deck: the current was read as
i(xkit.vid), which ngspice does not know (a source inside a subckt is i(v.xkit.vid)); every run
that reached the end then failed on its measures. Fixed.
What finished (make kit-glitch, the kit's schematic netlist, gear, reltol 1e-4, `.tran 10n 50.2u
uic`; first with a time-out of 3 minutes a run, then with a count in its place, so that the record
does not depend on the host's speed: `stop after 10000` in the deck, a run that ends before the
window counted as not finished, the same five either way): ss_cold and ff_cold at both heights and
ff_hot at +1.0 V, each in about 5,090 time points. The kit's clamp
never reaches 1 mA: its BigFET's peak is 0.28 to 0.29 mA at +1.0 V and 0.41 to 0.43 mA at +1.5 V,
of the order of the drain's displacement current on the rail's 1 ns edge (the run does not
separate the two), and the rail does not sag (1.319 V). The likely reason, not checked on the
waveforms: its inverter's input sits at 1.32 V on a powered rail, so a glitch of 1.5 V leaves
both of its transistors on and the BigFET's gate barely rises. What did not finish within the 10,000 points: tt at both heights
(stopped at 1.64 us), ss_hot at both heights (2.19 us) and ff_hot at +1.5 V (40.002 us, on the
glitch's edge). At tt, the step collapses on the ramp itself: at
1.64 us, the rail at 0.22 V, it falls from 10 ns to 0.6 ps and stays there, while the inverter's
body nodes move by 1e-13 V a step; neither the clamp alone nor the RC and inverter alone do it.
Tried at tt on the first 2 us, each stopped at 90 to 120 s without reaching 2 us: gear and trap,
reltol 1e-3 and 1e-4, a maximum step of 1 ns (the edge's scale), trtol 7, rshunt 1e12, chgtol
1e-13, gmin 1e-10, the sparse solver in place of KLU, maxord 2, and an operating point in place of
uic. Not fixed: the datasheet gives the finished runs' figures and names the others as not
finished.

## 59. A test of the fit that passed on one host only
tests/test_model_fit.py asks that the pF and F fits of one C-V table (a step with 2 % ripple) agree
to 1e-9. It passed on the AVX-512 host of the earlier CI run and failed on a host without AVX-512:
s1 agreed to 2.5e-9 there (pytest in the fresh-clone `.ci/run`; 3.7e-9 with the model bench's pinned
arithmetic). Cause, read from the stopping rule (the cost itself was not mapped): the fit stops
where its cost changes by no more than 4 eps (ftol), and the cost is flat to that level over a span
of s1 of a few e-9; over other units in farads (1e-15 to 1e-11) the fits agree to 1.9e-8 at worst on
that host. The five cards are not affected: they rebuilt byte for byte on that host. Not fixed in
the fit: the case stays in as an expected failure and is listed in signoff/pending. The early stop
that it was written to catch (scipy's default tolerances put s1 8.1e-7 off in each of those units)
is gated by test_fit_runs_past_the_default_stop_in_farads at 1e-7.
