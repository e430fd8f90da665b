LOIS design review: findings and the runs that cover them
=========================================================

One row for each finding of the reviews of the plan (R1 to R10), for the two cases of the second
review of the first circuit, for each finding R11 to R17, for each finding R18 to R27 of
the review of the model plan against the drawn clamp, for each finding R28 to R35 of the third
round (the detector's rise-time discrimination, the rail's starting level, the negative zap, the
area and g's route), and for each finding R36 to R40 of the fourth round (the powered rail: a
supply glitch and a zap onto a rail fed from a source that cannot sink), and for R41, R42 and
R44 of the fifth round (route 7 and model cards across machines; R43 and R45 belong to the analog
pad, not built yet). Severity: **high** where the clamp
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
     - RG on g (design note 12). The 80 mV budget on g was missed with the heavy b of the first
       circuit; with the slope detector b follows the ramp and the budget is met (design note 12).
     - ``por_peak``, ``por_peak_mc`` and ``por_g`` in signoff run.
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
     - ``model/lois_clamp.va``: inverter and driver currents that fade below threshold (EKV), the
       nodes a, trig, b, g with their measured capacitances, the BigFET's gate charge; every
       parameter fitted by ``model/fit.py`` from the block benches ``benches/model_*.sp`` at the
       corner, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``.
     - Row ``model_agree`` (and ``model_spike``, ``model_plateau``) of the command bench ``model``
       in signoff run at every corner; ``tests/test_model_fit.py``.
   * - R14
     - A model whose inverters trip from the first millivolt fires on every fast power-up.
     - medium
     - The same thresholded inverters, RT on trig, the driver's subthreshold fitted on its transfer
       curves, and b's coupling to the rail as a function of v(vdd) - v(b); the power-on sweep is
       recorded only after the model matches the transistor points at 1 and 10 us (the BigFET's
       peak drain current within a factor of 2 at every corner).
     - ``make records-model`` (``doc/records.md``: ratios 0.55 to 1.14 at 1 and 10 us).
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
   * - R18
     - The 2 kV peak is the turn-on spike near 2 ns at the cold corners (2.200 V at ss_cold) but
       the plateau near 10 ns at the hot ones (2.377 V at ss_hot, g on the rail, the BigFET a
       diode carrying 1.29 A); at tt the two are 0.9 % apart. A model right on one event only can
       pick the wrong maximum.
     - high
     - The BigFET is fitted with its gate on its drain (``bigfet_diag``, weighted) as well as on
       its output and transfer curves; the model bench prints the error on the spike (0 to 5 ns)
       and on the plateau (5 to 40 ns) beside the peak.
     - Rows ``model_spike`` and ``model_plateau`` (project rows, 10 %) in signoff run.
   * - R19
     - The ESD path's straps (0.0524 + 0.0522 ohm) are outside the leaf that the I-V bench
       simulates: 0.135 V of 2.377 V at ss_hot, more than half the 10 % budget.
     - high
     - The model carries ``rs_d`` and ``rs_s`` in series with a channel fitted on ``lois_bigfet``
       alone; ``model/run.py`` reads them from ``spice/lois_clamp.spice``.
     - ``plateau_err_pct`` at ss_hot in signoff run; ``tests/test_model_fit.py`` ties the two
       figures.
   * - R20
     - 3 and 4 kV lie past the fitted window (4 kV at ss_hot reaches 3.48 V, g and the drain near
       3.4 V); the old record ran 3 and 4 kV only at ss_cold and ff_hot and read 3.08 V worst.
     - medium
     - The BigFET's block bench sweeps gate and drain to 4 and 4.5 V; ``make hbm-kv`` runs 0.5,
       2, 3 and 4 kV at all five corners. 4 kV at ss_hot is over 3.3 V on the transistors and is
       recorded as such; it is no row of the specification.
     - ``make hbm-kv`` (``doc/hbm_kv.md``); ``make records-model`` (model against transistors at
       0.5, 2, 3 and 4 kV, within -2.7 to +1.3 %).
   * - R21
     - b's capacitance steps up only above MCB's threshold (about 2.3 pF at 0 V, 7 pF above
       0.75 V), and b couples to the rail through the driver PMOS's gate; no bench measured either.
     - medium
     - ``benches/model_fcicap.sp`` (C-V of b, trig's capacitance and couplings) and
       ``benches/model_drv.sp`` (g's couplings, b's coupling to the rail against v(vdd) - v(b));
       the wire loads of ``spice/lois_clamp.spice`` are added by the fit.
     - ``model_spike`` in signoff run; ``make records-model``.
   * - R22
     - The 10 us power-on peak at ff_hot (15.4 uA) is g at 0.22 V: set by subthreshold currents,
       RG and the driver NMOS, which a model whose currents stop at threshold drops.
     - high
     - EKV currents, exponential below threshold; the driver's transfer curves (b swept at 0.6,
       1.32 and 2 V) in the fit; RG measured with no junction forward biased (design note 21).
     - ``make records-model``: ff_hot at 10 us, model 17.7 uA against 15.6 uA.
   * - R23
     - About a quarter of the 1 us power-on peak is the drain's displacement current, and at 1 us
       the clamp partly fires at the hot corners (1.1 mA at ss_hot, 18.9 mA at ff_hot).
     - medium
     - The model's drain junction and gate-drain capacitance are fitted against the drain voltage;
       the match criterion (factor of 2 at 1 and 10 us, every corner) is written in
       ``scripts/records.tcl``; the fastest safe rise time is found on the transistors.
     - ``make por-sweep`` (``doc/por_sweep.md``: fastest safe rise time 10 us);
       ``make records-model``.
   * - R24
     - A slope counted twice: a fit at one temperature run at another.
     - low
     - Each corner is fitted on its own, with the thermal voltage of its temperature in the fit
       and ``$vt`` in the model.
     - Row ``model_agree`` at every corner.
   * - R25
     - g passes the rail by 0.10 to 0.19 V after the spike: a current clamped at zero for a
       reversed drain-source voltage would hold g up.
     - low
     - The EKV current is odd in its drain-source voltage (``tests/test_model_fit.py``). The
       drain-well diode of the driver PMOS is not in the model: at 0.19 V it carries nothing.
     - ``model_plateau`` in signoff run.
   * - R26
     - The existing block benches could not give the parameters (``mcapcv`` mixes Mcap with a's
       capacitance to ground and stops at -0.2 V; ``invtrip`` gives a ratio, not a strength; no
       bench gave the gate charge or the driver's current).
     - medium
     - New block benches for the model, ``benches/model_{rc,fci,fcicap,drv,bigfet}.sp``, run by
       the command bench through the corner's header and the leaves' netlist; Mcap's C-V from
       -1.5 to 1.5 V with both a and b at or above 0 V.
     - The command bench ``model`` in signoff run; ``tests/test_model_fit.py``.
   * - R27
     - A fault that moves the model must also fail a gating row: a size slip moves the model and
       the transistors alike, so ``model_agree`` cannot catch it and ``model_3kv`` gates nothing.
     - medium
     - ``tests/faults/bigfet_two_rows.patch``: the BigFET drawn with two of its six rows, the same
       slip in ``xschem/lois_bigfet.sch`` and ``layout/lois_bigfet.tcl``. Caught by ``hbm_peak``;
       the model's 2 kV peak moves with it (design note 22 gives both figures).
     - The ``[[fault]]`` of signoff/lois.toml, ``fails = "spec:hbm_peak"``.
   * - R28
     - A fast power-up fires the clamp at the hot corners: 1 us to 1.32 V read 18.9 mA at ff_hot
       and 1.1 mA at ss_hot on the landed clamp; b, heavy with MCB, lagged the rail and the
       driver resolved the lag as on. Fastest safe rise time 10 us.
     - high
     - MCB removed: b carries no capacitor and follows the ramp; the turn-on on a zap now comes
       from the slope detector (CS, RS, MS in ``lois_fci``), whose time constant (about 35 ns)
       keeps s at millivolts on a 1 us ramp (design notes 28 and 29).
     - Rows ``por_fast`` (every corner) and ``por_fast_mc`` (30 samples at ff_hot and ss_hot) in
       signoff run, bench ``por1us``; ``make por-sweep`` down to 100 ns (``doc/por_sweep.md``,
       each corner's fastest safe rise time).
   * - R29
     - A rail that does not start at 0 V disarms the detector: a second zap from the 0.95 V that
       the first left at ss_cold reached 14.1 V, a zap on a rail powered at 1.2 V 9.4 V.
     - high
     - The slope detector sets the latch from any starting level: a zap lifts s near the rail,
       MS pulls b down, a follows through Mcap and trig latches. CT on trig and MPF at 0.9 um keep
       the hold until the rail has collapsed, so little is left for the next zap (design note 30).
     - Row ``hbm_twice`` (bench ``hbm2``, every corner) in signoff run; bench ``hbmpre`` (0.3, 0.6,
       0.95 V floating, 1.2 V and the corner's supply held), recorded in the datasheet; the model
       bench prints the model's second zap beside the transistors'.
   * - R30
     - No bench zaps the negative polarity; at -2 kV the landed clamp reached -3.56 V at ss_hot:
       MPD's drain junction drags g down with the rail, so the BigFET's reverse channel is weak.
     - high
     - MGN, a gate-grounded hv NMOS on g in ``lois_drv``, holds g within a threshold of vss
       (design note 32). Mcap's a - b stays within about 0.5 V.
     - Rows ``hbm_neg_rail`` and ``hbm_neg_mcap`` (bench ``hbmneg``, every corner) in signoff
       run.
   * - R31
     - A passive drain of the residual cannot meet the leakage (0.95 to 0.4 V in 100 us on
       200 pF needs about 0.6 Mohm, 2 uA at 1.2 V).
     - medium
     - No drain: the arming comes from the slope, so the residual does not matter (the second
       zap's peak is row ``hbm_twice``). MS, 200 um with its gate at vss in standby, and MK3 add
       only subthreshold leakage.
     - Rows ``leak_tt`` (schematic and extracted) and ``leak_ff_hot`` in signoff run and
       ``signoff run signoff/lois_schematic.toml``.
   * - R32
     - A slope detector on a powered rail could fire on the specification's powered step
       (0.05 V/ns), pulling the always-on rail down for the time-out.
     - medium
     - RS and CS give about 35 ns, so the step lifts s a fraction of MS's threshold; CS is MIM
       and holds the full rail with no leakage.
     - Row ``step_nofire`` (g at most 0.25 V through the step, every corner) beside
       ``step_release``, bench ``step``, in signoff run.
   * - R33
     - The area budgets could not all hold: the core leaves drew 11,727 um2, more than the BigFET.
     - medium
     - RT, RS, RG, RF and RPD in rhigh (``scripts/extblock.py`` adds EXTBlock and nSD, which
       Magic leaves out); MCB removed; the MIM drawn over MS, CT and RT in ``lois_fci``; the
       driver redrawn in one row and the keeper in two; ``lois_rc`` redrawn tighter with R still
       rppd. The four core leaves: 4,988 um2 (rc 2,018, fci 1,068, drv 1,485, keep 417).
     - ``signoff run signoff/lois_<cell>.toml`` for each leaf (area_um2, SIGNOFF PASS); the
       README's area table. The macro: ``layout/lois_clamp.tcl`` stacks the BigFET, the driver
       and the other three leaves (rc turned a quarter) at 0.52 to 0.7 um gaps, 103.61 by 134.9 um;
       row ``macro_area`` of ``signoff run signoff/lois_clamp.toml``, 13,989 um2 against 14,000.
   * - R34
     - g's route was budgeted for capacitance only; the BigFET's gate bus was 8.4 ohm at 125 C
       as first drawn.
     - high
     - The gate bus redrawn (design note 27). The top cell places the driver mirrored over the
       BigFET, so that its g trunk stands on the gate column: g's route is the trunk and a 1.5 um
       Metal2 bridge. ``layout/lois_clamp.tcl`` prints, from its geometry and the BigFET's
       printed bus, the trunk 0.293, the bridge 0.044, the column fed at its top 0.307 and the
       rest of the bus 0.410 ohm: 1.054 ohm at 125 C against 2 ohm (the estimate it replaces
       was 1.671), and ``rstrap_g`` puts it in series on g in the HBM decks. The extracted wiring
       on g is 13.7 fF (budget 0.5 pF).
     - ``tests/test_strap_res.py`` (the route's known answers, and the printed line tied to
       ``rstrap_g``); ``tests/test_wire_loads.py`` (the wire loads tied to the top's extraction);
       ``hbm`` at every corner in signoff run. The flat extraction of the top cell cannot take a
       resistor on g, so ``hbm_top`` (``signoff run signoff/lois_clamp.toml``) carries the ESD
       path's metal at the pins and leaves g's route out; ``make top-agree`` compares it with the
       estimated macro set up the same way (``doc/top_agree.md``).
   * - R35
     - Committed model cards go stale when a leaf changes.
     - medium
     - The model bench (``model/run.py``) writes each corner's fitted card to
       ``build/model/cards/`` (6 significant digits, sorted, a generated first line); the five
       are committed in ``model/cards/`` with one ``[[rebuilt]]`` entry in
       ``signoff/lois.toml``. signoff's rebuilt check judges the build before the benches run, so
       ``make model-cards`` (the model bench at each corner) makes the cards before ``signoff
       run``; ``model/example.sp`` uses a card with no fit. The model bench prints the model's
       second-zap peak beside the transistors'.
     - ``signoff run signoff/lois.toml`` (rebuilt item, five cards); ``tests/test_model_cards.py``
       (every card parses, and the example deck with each card gives the bench's model peak
       within 2 %).
   * - R36
     - A powered-zap bench whose supply sinks current does part of the clamping (2.904 V at ss_hot
       against 3.148 V from a source that cannot), and lets a clamp that releases early pass.
     - high
     - Bench ``hbmpwr`` feeds the rail through 10 ohm from a one-way source in the bench
       (``benches/hbmpwr.sp``, a smoothed max(0, (vs - vdd)/10 ohm)), settles every node at 1.32 V
       and zaps at 40 us; it prints the peak over the rest of the run, the BigFET's current 10 us
       after, and ``benches/waves.py hbm --start 40u`` counts the pulses. Met on the landed
       circuit: 3.148 V at ss_hot, one pulse at every corner, 0.33 uA at ff_hot.
     - Rows ``hbm_powered``, ``hbm_powered_pulses``, ``hbm_powered_after`` at every corner in
       signoff run; the model bench prints the model's powered-zap peak beside the transistors'.
   * - R37
     - At the corner's own vdd the slow corners would meet the powered rows only at 1.08 V, where
       a zap peaks lowest.
     - medium
     - ``glitch`` and ``hbmpwr`` run at 1.32 V at every corner's process and temperature; each
       of their rows gives that reason.
     - The six rows ``glitch_*`` and ``hbm_powered*`` in signoff run (their reason).
   * - R38
     - Ending the hold at a rail level L parks an unpowered zap's tail at L (``hbm_after``
       fails) and L's spread across corners may leave no window.
     - high
     - Not built: no hold that ends with the event was kept (design note 50). The six recorded
       attempts take L from a memory m of the rail (L = m + \|Vtp\| or m + 2\|Vtp\|); m stays near
       0 V on an unpowered rail, so L stays under 1.32 V there and the tail is not parked above
       the supply; their figures are in ``doc/attempts/``.
     - Rows ``hbm_after``, ``hbm_pulses``, ``hbm_twice``, ``step_release`` stay met on the
       landed circuit in signoff run; ``scripts/attempts.sh glitch`` (``doc/attempts/glitch_N.txt``,
       with hbmpwr at every corner).
   * - R39
     - A glitch row read after the glitch is blind inside it, and a slowed release still sags
       the rail by tenths of a volt.
     - high
     - ``glitch_sag`` reads the rail from the glitch's start to 10 us after its end; no release
       fast enough was found (design note 50). The rows stay pending: the landed circuit sags to
       0.750 V (ff_hot, +1.0 V) and 0.743 V (ff_hot, +1.5 V), and holds 54 mA 1 us after at
       ff_hot.
     - Rows ``glitch_sag``, ``glitch_sag_tall``, ``glitch_after`` in signoff run (pending, out
       of reach with nine attempts, route 7's three included); ``make glitch-sweep``
       (``doc/glitch_sweep.md``).
   * - R40
     - A higher slope threshold moves every zap's peak and still latches on every glitch above
       it.
     - high
     - The threshold route was not taken: the landed powered zap has 0.15 V left under 3.3 V.
       Row ``glitch_sag_tall`` at +1.5 V stands beside ``glitch_sag``; the height sweep from 0.5
       to 2.0 V is recorded on the landed circuit (smallest failing glitch: 0.9 V at ff_hot,
       1.0 V at ff_cold, 1.1 V at tt and ss_hot, 1.2 V at ss_cold).
     - ``make glitch-sweep`` (``doc/glitch_sweep.md``, ``doc/plots/glitch_sweep.png``); rows
       ``glitch_sag_tall``, ``hbm_powered``, ``hbm_twice``, ``turn_on_rail`` in signoff run.
   * - R41
     - A capacitance on b alone makes the 1 us power-up fire: b then follows less of the ramp,
       MPD opens and g goes to the rail.
     - high
     - Route 7 was tried with a pull-up RB from vdd to b beside Cb (design notes 53 to 56). It
       keeps ``por_fast`` only while RB is low enough (100 kOhm with 6.2 pF: 19.7 uA at ff_hot,
       b's share 0.63; 140 kOhm: 1.85 mA), and that RB lets the zap's tail rise again at ss_hot
       (``hbm_after`` 1.71 V): no RB met both, so route 7 was not adopted and the landed circuit,
       with no Cb, stays. ``por1us`` now prints b's share of the rail and trig at g's peak: 0.80
       to 0.84 on the landed schematic, not the 0.65 that this finding estimated.
     - ``por1us`` at every corner in each route 7 record (``doc/attempts/glitch_{0,7,8,9}.txt``,
       ``scripts/attempts.sh glitch 0 7 8 9``, schematic view); rows ``por_fast``,
       ``por_fast_mc``, ``latch_off`` in signoff run on the landed circuit.
   * - R42
     - The capacitance on b does not fit the macro as drawn (13,989 of 14,000 um2).
     - medium
     - Cb's value was fixed before the attempts from the share of a 1 ns excursion that b may
       follow (about 0.2): 6.2 pF, 1,350 um2 of hv gate, about 1,800 to 2,000 um2 drawn (an
       estimate), placed in ``lois_drv`` beside MPD, with about 1,900 um2 to come out of the core
       first (design note 53). No attempt was adopted, so nothing was drawn and ``macro_area``
       stands at 13,989 um2.
     - ``macro_area`` in ``signoff run signoff/lois_clamp.toml`` (unchanged layout); the Cb sweep
       of design note 53 (2.1, 3.2, 4.3 and 6.2 pF on the +1.5 V glitch, schematic).
   * - R44
     - Fewer printed digits cannot make the model cards equal on every machine: a fresh clone on
       another host read 0 of 5 cards rebuilt (``f_lambda`` near 1e-19, ``f_theta`` in its
       sixth digit).
     - medium
     - Every fit runs to its optimum (``fit.solve``: tolerances of 4 eps, a fit that ends any
       other way fails), a parameter at its bound is written as the bound, and the model bench
       pins its arithmetic before numpy loads (OpenBLAS Prescott on one thread, numpy's baseline
       SIMD alone); CI installs numpy 2.4.6 and scipy 1.17.1 (design note 52). The rebuilt check
       is unchanged.
     - ``tests/test_card_generator.py`` (each corner fitted again from ``make model-cards``'s
       tables with the caller asking for the SkylakeX, Haswell and Zen kernels, numpy's AVX2 and
       AVX-512 paths and up to eight threads: the same bytes); ``tests/test_model_fit.py``
       (bounds, convergence); the rebuilt item of signoff run. A second host was not run here.
