* Attempt 8 at the powered-glitch rows, route 7, hand-written; scripts/attempts.sh glitch puts this
* lois_trigger in place of spice/lois_clamp.spice's own. Attempt 7's Cb (6.2 pF, design note 53)
* with a latch that sets on the powered zap. Attempt 7's record: every glitch row met, but the
* powered zap does not set the latch. MS pulls b from 1.48 to about 0.8 V in the 0.4 ns that s
* stands above 1 V, since it must now take Cb's charge; b then stays there (Cb holds it, and the
* rail's ring no longer drags it below 0 V as it did MPD's light gate), a follows b through Mcap,
* and INV_A under a 2 V rail reads a at 0.8 V as high: trig stops at 0.66 V and falls back.
* INV_FB's PMOS (4/0.9 um) and RB (4.8 kOhm) then lift b with the rail, the knee with it, and
* the rail runs to 11 V, where the runs stop. Here the latch is set from a higher a, and b's
* pull-ups no longer outpull it:
* - INV_A's PMOS 10 -> 30 um: its trip moves up, so that a at 0.8 V under a 2 V rail reads low
*   (50 um also sets the latch on the +1.5 V glitch at ss_hot and ff_hot: swept at tt, ss_hot,
*   ff_hot on the schematic);
* - INV_FB's PMOS 4/0.9 -> 1/2 um and RB 4.8 -> 50 kOhm (R.Cb about 300 ns; por1us keeps b's
*   share at g's peak at 0.73 or more): INV_FB's NMOS wins at trig near its threshold;
* - INV_FB's NMOS 10 -> 20 um: b is held nearer 0 V once set.
* Cb as attempt 7 (design note 53): 6.2 pF, so that b follows about 0.15 of a 1 ns excursion and
* the knee opens MPD (|Vtp| 0.7 to 0.9 V) before the glitch's s can set the latch; 1,350 um2 of
* hv gate, about 1,800 to 2,000 um2 drawn, in lois_drv beside MPD, with about 1,900 um2 to come
* from compacting the core.
.subckt lois_trigger vdd g en_n vss
xrc   vdd a b vss       lois_rc
* INV_A: PMOS 30 um (was 10), a higher trip, so that the zap's a (0.8 V under 2 V) sets trig
XMPA trig a vdd vdd sg13_hv_pmos w=30e-6 l=0.45e-6 ng=1 m=1
XMNA trig a vss vss sg13_hv_nmos w=3e-6 l=0.45e-6 ng=1 m=1
* INV_FB: PMOS 1/2 um (was 4/0.9), a weak pull-up of b that the latch outpulls at trig near Vt
XMPF b trig vdd vdd sg13_hv_pmos w=1e-6 l=2e-6 ng=1 m=1
* INV_FB: NMOS 20 um (was 10), b held nearer 0 V once the latch is set
XMNF b trig vss vss sg13_hv_nmos w=20e-6 l=0.45e-6 ng=2 m=1
XMS b s vss vss sg13_hv_nmos w=200e-6 l=0.45e-6 ng=20 m=1
XCT vss trig vss vss sg13_hv_nmos w=10e-6 l=10e-6 ng=1 m=1
XRT trig vss vss rhigh w=0.5e-6 l=314e-6 m=1 b=0
XCS vdd s cap_cmim w=25e-6 l=25e-6 m=1
XRS s vss vss rhigh w=0.5e-6 l=8e-6 m=1 b=0
xdrv  vdd b g vss       lois_drv
xkeep g trig s en_n vss lois_keep
* Cb: as attempt 7, 6.2 pF of hv MOS capacitor, b keeps near 0.15 of a 1 ns excursion
XCB vss b vss vss sg13_hv_nmos w=270e-6 l=5e-6 ng=27 m=1
* RB: 50 kOhm of rhigh (was 4.8), R.Cb about 300 ns, still well under the 1 us ramp
XRB vdd b vss rhigh w=1e-6 l=35e-6 m=1 b=0
xpa   a    vss cparasitic C=4.67f
xpt   trig vss cparasitic C=5.47f
xpb   b    vss cparasitic C=10.78f
xps   s    vss cparasitic C=5.64f
xpg   g    vss cparasitic C=13.67f
.ends lois_trigger
