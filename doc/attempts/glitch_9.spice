* Attempt 9 at the powered-glitch rows, route 7, hand-written; scripts/attempts.sh glitch puts this
* lois_trigger in place of spice/lois_clamp.spice's own. Attempt 8 with b's pull-ups slowed
* further. Attempt 8's record: every glitch row met and the powered zap set the latch with a spike
* under the landed one at every corner, but at ss_cold the rail climbs to about 4.5 V after the
* latch lets go. Cb costs the latch its deep start (a begins near 0.1 V, not -0.5 V), so the
* hold ends at about 0.82 us, when the zap still brings several mA; INV_FB's PMOS and RB then
* lift b, and the knee with it, faster than the rail falls, the BigFET turns off, and the zap's
* remaining charge lands on the rail, which the one-way source cannot take back. Here b rises
* slowly after the release, so that the knee (b + |Vtp|) keeps draining the rail:
* - INV_FB's PMOS 1/2 -> 1/5 um;
* - RB 50 -> 100 kOhm (R.Cb about 0.6 us at 1.32 V, 0.2 us near 0 V where Cb is depleted);
*   por1us: b's share at g's peak 0.63 at ff_hot, which the plan sets near 0.65.
* A longer R (1,200 and 1,600 um of rppd) and a smaller MND (20 and 10 um) were tried at tt,
* ss_hot and ss_cold on the schematic and not kept: R does not move the release, which is set
* by INV_A's trip falling with the rail, and MND under 50 um lets por_fast fail at ff_hot
* (207 uA at 20 um).
* Cb as attempt 7 (design note 53): 6.2 pF, so that b follows about 0.15 of a 1 ns excursion and
* the knee opens MPD (|Vtp| 0.7 to 0.9 V) before the glitch's s can set the latch; 1,350 um2 of
* hv gate, about 1,800 to 2,000 um2 drawn, in lois_drv beside MPD, with about 1,900 um2 to come
* from compacting the core.
.subckt lois_trigger vdd g en_n vss
xrc   vdd a b vss       lois_rc
* INV_A: PMOS 30 um (was 10), as attempt 8
XMPA trig a vdd vdd sg13_hv_pmos w=30e-6 l=0.45e-6 ng=1 m=1
XMNA trig a vss vss sg13_hv_nmos w=3e-6 l=0.45e-6 ng=1 m=1
* INV_FB: PMOS 1/5 um (was 4/0.9; 1/2 in attempt 8), b rises slowly after the release
XMPF b trig vdd vdd sg13_hv_pmos w=1e-6 l=5e-6 ng=1 m=1
* INV_FB: NMOS 20 um (was 10), as attempt 8
XMNF b trig vss vss sg13_hv_nmos w=20e-6 l=0.45e-6 ng=2 m=1
XMS b s vss vss sg13_hv_nmos w=200e-6 l=0.45e-6 ng=20 m=1
XCT vss trig vss vss sg13_hv_nmos w=10e-6 l=10e-6 ng=1 m=1
XRT trig vss vss rhigh w=0.5e-6 l=314e-6 m=1 b=0
XCS vdd s cap_cmim w=25e-6 l=25e-6 m=1
XRS s vss vss rhigh w=0.5e-6 l=8e-6 m=1 b=0
xdrv  vdd b g vss       lois_drv
xkeep g trig s en_n vss lois_keep
* Cb: as attempt 7, 6.2 pF of hv MOS capacitor
XCB vss b vss vss sg13_hv_nmos w=270e-6 l=5e-6 ng=27 m=1
* RB: 100 kOhm of rhigh (was 4.8; 50 in attempt 8), a slow pull-up of b
XRB vdd b vss rhigh w=1e-6 l=70e-6 m=1 b=0
xpa   a    vss cparasitic C=4.67f
xpt   trig vss cparasitic C=5.47f
xpb   b    vss cparasitic C=10.78f
xps   s    vss cparasitic C=5.64f
xpg   g    vss cparasitic C=13.67f
.ends lois_trigger
