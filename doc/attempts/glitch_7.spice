* Attempt 7 at the powered-glitch rows, route 7, hand-written; scripts/attempts.sh glitch puts this
* lois_trigger in place of spice/lois_clamp.spice's own. The landed trigger with a capacitance Cb
* of its own on the driver's input b and a pull-up RB that conducts from 0 V, sized as the plan
* sets them: R.Cb near 30 ns. Through a 1 ns edge b then keeps near its level before the edge, so
* MPD (gate b) conducts from that level plus |Vtp| without waiting for MS: MPD against MND is a
* knee that clamps a glitch's excursion, and a zap's spike starts to be clamped earlier.
* Cb, fixed before the attempts (design note 53). On a 1 ns edge b follows the rail through MPD's
* gate (2.07 pF) against its own capacitance: about 0.65 of the excursion on the landed circuit,
* so MPD sees only a third of it and waits for MS. The knee must open MPD (|Vtp| of the hv PMOS,
* 0.7 to 0.9 V) on an excursion under the one at which the glitch's s (about 0.8 of the
* excursion) lets MS pull b and set the latch, about 1.1 to 1.2 V: b may follow at most about
* 0.2 of the excursion, which takes Cb near three times MPD's gate. Swept on this circuit at tt
* and ff_hot (schematic, +1.5 V glitch): 2.1 pF lets the rail dip to 0.94 V, 3.2 pF to 1.313 V,
* 4.3 and 6.2 pF hold 1.320 V. Cb = 6.2 pF (5.8 pF at 1.32 V in the kit's C-V, 1.9 pF near 0 V
* where the hv channel is depleted): 27 fingers of 10 x 5 um of sg13_hv_nmos, 1,350 um2 of hv
* gate at about 4.65 fF/um2, about 1,800 to 2,000 um2 drawn with its S/D contacts and ptap
* ring (estimate, not drawn). The hv oxide holds vdd in standby, as CT and CF do; no thin oxide
* sits at the supply. It belongs in lois_drv beside MPD's gate fingers, whose Metal5 riser is b;
* the core's cells are 4,988 um2 of a 6,000 um2 budget and the macro 13,989 of 14,000 um2, so
* about 1,900 um2 must come from compacting the core (under CS's MIM and under the supply straps
* between the leaves, which are upper metal over 1,584 um2) before it can be drawn.
.subckt lois_trigger vdd g en_n vss
xrc   vdd a b vss       lois_rc
xfci  vdd a trig b s vss lois_fci
xdrv  vdd b g vss       lois_drv
xkeep g trig s en_n vss lois_keep
* Cb: b's own capacitance to vss, an hv MOS capacitor (gate b; drain, source and body on vss),
* about three times MPD's gate: b keeps near 0.15 of a 1 ns excursion
XCB vss b vss vss sg13_hv_nmos w=270e-6 l=5e-6 ng=27 m=1
* RB: b's pull-up from 0 V, 4.8 kOhm of rhigh, R.Cb about 30 ns (por1us: b keeps the rail's
* share at g's peak); no current in standby, where b sits at vdd
XRB vdd b vss rhigh w=1e-6 l=3.3e-6 m=1 b=0
xpa   a    vss cparasitic C=4.67f
xpt   trig vss cparasitic C=5.47f
xpb   b    vss cparasitic C=10.78f
xps   s    vss cparasitic C=5.64f
xpg   g    vss cparasitic C=13.67f
.ends lois_trigger
