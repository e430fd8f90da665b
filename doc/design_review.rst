LOIS design review: findings and the runs that cover them
=========================================================

One row for each finding of the reviews of the plan (R1 to R10), for the two cases of the second
review of the first circuit, and for each finding R11 to R17. Severity: **high** where the clamp
could fail to protect or could draw large current in use, **medium** where a figure could be
misjudged, **low** where only a record or a run time was at stake. "signoff run" is
``signoff run signoff/lois.toml`` (every row on the extracted leaves) as ``make test`` runs it; the
figures are in the README's results table, with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - 2 kV at the shortest-RC corner: a release before the zap's charge is spent lets the rail
       charge-share towards tens of volts (a first cut reached 12 V).
     - high
     - The hbm bench runs 10 us and takes the peak over the whole run; release, pulses and the
       rail after release are printed. RG sized so that the hold at ss_cold lasts (design note 12).
     - Rows ``hbm_peak``, ``hbm_pulses``, ``hbm_after``, ``hbm_mc`` in signoff run; ``make hbm-kv``
       (``doc/hbm_kv.md``).
   * - R2
     - Mcap near 0 V is in depletion, so the hold is not R times C; an NMOS capacitor would put
       a - vss on the lv oxide.
     - high
     - Mcap an lv PMOS in its own n-well, gate on b, well on a; the hold is judged on the whole
       circuit, not an RC value.
     - Bench ``mcapcv`` and ``invtrip`` (``make blocks``); row ``mcap_c0`` of
       ``signoff/lois_rc.toml`` on the drawn Mcap; ``hbm_on`` in signoff run.
   * - R3
     - A capacitance-only extraction cannot see the ESD path's strap resistance (0.37 V at 1.33 A
       for 0.1 ohm a side at 125 C).
     - high
     - ``layout/lois_bigfet.tcl`` prints the straps' and vias' resistance at 125 C from its own
       geometry (0.0524 ohm drain, 0.0522 ohm source); ``lois_bigfet_esd`` puts both in series in
       the HBM decks.
     - ``tests/test_strap_res.py`` (known answers, and the two figures against the printed line);
       ``hbm_peak`` at ss_hot in signoff run.
   * - R4
     - A step that never fires voids a first-crossing measure; ``cap_v`` has either sign.
     - medium
     - release_us is the last time g >= 0.1 V after the step (ngspice's ``when ... fall=last``),
       0 if never; vcap is abs(a - b).
     - ``tests/test_release_measure.py`` runs the step deck's own measure on
       ``tests/cases/forced_pulse.sp``; ``step_release``, ``cap_v`` in
       signoff run.
   * - R5
     - g at 0.25 V at ff_hot would draw milliamperes during the 10 us ramp.
     - high
     - RG on g (design note 12). The 80 mV budget on g is missed (about 0.19 V early in the ramp,
       when the rail is near 0.3 V); the limit it serves, ``por_peak``, holds with a wide margin.
     - ``por_peak``, ``por_peak_mc`` in signoff run; ``por_g`` pending with three attempts
       (``doc/attempts/por_g_{1,2,3}.txt``).
   * - R6
     - A floating or coupled en_n disables the clamp during a zap.
     - high
     - en_n feeds the keepers through an rppd and MOS-capacitor filter, with a weak pull-down and an
       NMOS gated by g holding dis low while the clamp fires.
     - Rows ``hbmopen_*`` and ``hbminv_*`` in signoff run.
   * - R7
     - A ramp from 0 V starts like a zap: an on state that wins draws tens of mA.
     - high
     - The loop is skewed towards off; one sizing passes ``por`` at ff_hot and ``hbm`` at ss_cold.
     - ``por_peak``, ``por_peak_mc``, ``latch_off`` (30 samples at tt, ss_cold, ff_hot) in signoff
       run.
   * - R8
     - Corners that never reached the RC extremes; a start-up row that could not fail.
     - medium
     - rppd crossed against the transistors in the locked corners; ``latch_off`` is trig's peak
       over the ramp and 10 us after.
     - ``latch_off`` in signoff run; ``make crossings`` (rppd crossed the other way,
       ``doc/crossings.md``).
   * - R9
     - A turn-on target that rewarded a late clamp.
     - medium
     - A tracking budget: rail <= 2.5 V in the edge, g >= rail - 0.3 V after 1.2 V. The first is met
       (MCB 40 um, driver 800 um, design note 11); the second is out of reach: g cannot follow a
       rail that rises 2 V/ns from subthreshold.
     - ``turn_on_rail`` in signoff run; ``turn_on_track`` pending with three attempts
       (``doc/attempts/turn_on_track_{1,2,3}.txt``).
   * - R10
     - The share of R and Mcap in the area was budgeted, not measured.
     - low
     - Reported from the drawn cells (signoff's ``area_um2`` of each leaf).
     - ``signoff run signoff/lois_<cell>.toml``; the README's area table.
   * - Second review, case 1
     - The latch under HBM with mismatch: a sample whose loop resolves off leaves g at 0 V.
     - high
     - Row added, gating CI.
     - ``hbm_mc``: 30 fixed-seed samples at each of the five corners, on the extracted leaves.
   * - Second review, case 2
     - en_n tied to vdd through a fast power-up: the clamp fires (a zap and a power-up look alike).
     - medium
     - A rule, not a circuit: en_n driven high from a source not fed by vdd at least 1 us before
       vdd rises. MK1 100 um keeps g down once b is heavy (design note 13).
     - ``enpup_off`` and ``pup_fires`` in signoff run; bench ``enpuptied`` prints the misuse.
   * - R11
     - The 1.0 us hold budget fails at ff_hot although nothing is at risk: g cannot exceed a rail
       that has collapsed.
     - low
     - The hold is printed, not budgeted; the hazard is judged by the rail after release.
     - ``hbm_after`` in signoff run; ``hbm_hold`` printed as out of reach
       (``doc/attempts/hbm_hold_{1,2,3}.txt``); ``make hbm-kv``.
   * - R12
     - Run time grows with the step cap and the extracted device count, and the BigFET's partition
       moves the peak.
     - medium
     - Each deck keeps the coarsest step whose figures move less than 1 % against a tenfold finer
       one (``doc/tstep.md``); the schematic draws the BigFET as the layout's twelve devices; the
       extracted leaves are signed off as merged netlists (``scripts/merge_fingers.py``, tested),
       0.40 % from the per-finger extraction at tt (design note 17).
     - ``scripts/tstep_compare.sh``; ``tests/test_merge_fingers.py``; signoff run's lvs of each
       merged netlist against its schematic.
   * - R13
     - A model fitted to the 10 ns point cannot agree within 10 % on a peak set by turn-on timing.
     - medium
     - For the model: thresholded inverter currents and the gate charge, fitted from block
       benches.
     - ``model_agree``: pending with the model.
   * - R14
     - A model whose inverters trip from the first millivolt fires on every fast power-up.
     - medium
     - For the model: the same thresholded inverters, RT on trig; the power-on sweep only after
       matching the transistor points at 1 and 10 us.
     - Pending with the model.
   * - R15
     - A circuit fault in the xschem leaf alone no longer reaches the extracted view.
     - medium
     - ``tests/faults/mcap_plate_to_vss.patch`` makes the same slip in ``xschem/lois_rc.sch`` and in
       ``layout/lois_rc.tcl``; its build remakes the netlists and the extracted leaves.
     - The ``[[fault]]`` of signoff/lois.toml, caught by ``leak_tt``.
   * - R16
     - Drawn leaves drop their wire loads and the route between driver and BigFET disappears.
     - medium
     - The wire loads between leaves stay in ``spice/lois_clamp.spice`` (g's route 0.2 pF against
       a 0.5 pF budget); the gate bus inside the BigFET (about 0.9 pF) is extracted.
     - ``hbm_peak`` at ss_cold in signoff run.
   * - R17
     - With every leaf drawn, ``leak_tt`` had no schematic view.
     - low
     - ``signoff/lois_schematic.toml`` lists the leaves without layout and carries the same
       leakage limit at tt.
     - ``signoff run signoff/lois_schematic.toml`` (row ``leak_tt_schematic``).
