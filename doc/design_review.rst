Second review of the plan: cases
================================

Cases found by reading the plan and the specification, each checked here with the shortest run
that shows it. Figures are from the schematic; the runs are named so that they can be repeated
from the project's root.

1. The latch under HBM with mismatch
------------------------------------

The plan showed the loop's skew towards off only on the slow ramp (``latch_off``,
``por_peak_mc``); the zap ran without mismatch. A sample with a weak INV_A pull-up and a strong
INV_FB pull-up could let b rise with the rail before trig does, leave g at 0 V and let the rail
run far past 3.3 V while every locked row still passes.

Row added to the project's configuration, gating CI: ``hbm_mc``, the hbm bench's whole-run rail
peak at most 3.3 V over 30 fixed-seed mismatch samples at every corner (``signoff run
signoff/lois.toml``). Every sample resolves on: worst rail peak 2.532 V (at most 3.3 V) over the 150 samples.

2. en_n tied to vdd through a fast power-up
-------------------------------------------

If en_n rises with the rail, the filter delays dis and the NMOS gated by g holds dis at vss once g
rises, as it must during a zap: a fast power-up then fires the clamp. Run: ``signoff sim
signoff/lois.toml enpuptied --corner tt``, en_n tied to vdd through 10 kOhm and a 5 ns power-up to
1.32 V: 9.1 mA peak BigFET current, trig 0.44 V, g 0.69 V. The clamp lets go within 50 ns of the
edge, but it did fire. A zap that lifts en_n looks the same, so only the order separates them.

Rule, stated in the README and for the datasheet: en_n is driven high from a source not fed by vdd
at least 1 us before vdd rises. Bench ``enpup`` runs that order with the ramp of ``pupfire``, the
5 ns power-up that fires the armed clamp (45 mA at tt, row ``pup_fires``). Row ``enpup_off``: at
most 100 uA of BigFET current from 50 ns after the edge, at every corner; 0.0067 uA at tt. At
-40 C the armed clamp does not fire on this power-up at all, so there ``enpup`` has nothing to
stop; ``pup_fires`` stands in ``signoff/pending`` for those corners.
