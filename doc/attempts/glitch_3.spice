* Attempt 3 at the powered-glitch rows, hand-written; scripts/attempts.sh glitch puts this
* lois_trigger in place of spice/lois_clamp.spice's own. b split from bm; m the rail's memory.
* b's pull-downs (MS, MNB) reach vss through n1, which has two ways down: MSER (gate p = not m:
* an unpowered rail, the landed behaviour) and MFL, a PMOS with its gate on m, which stops n1 at
* m + |Vtp|. On a powered rail b cannot fall below m + |Vtp|, so the driver conducts only while
* vdd > m + 2|Vtp|: the glitch cannot surge, and neither can the clamp meet a zap in time.
.subckt lois_trigger vdd g en_n vss
xrc   vdd a bm vss       lois_rc
XMPA trig a vdd vdd sg13_hv_pmos w=10e-6 l=0.45e-6 ng=1 m=1
XMNA trig a vss vss sg13_hv_nmos w=3e-6 l=0.45e-6 ng=1 m=1
XMPF bm trig vdd vdd sg13_hv_pmos w=4e-6 l=0.9e-6 ng=1 m=1
XMNF bm trig vss vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 m=1
XMS  b  s n1 vss sg13_hv_nmos w=150u l=0.45e-6 ng=6 m=1
XMSM bm s vss vss sg13_hv_nmos w=50u l=0.45e-6 ng=6 m=1
XCT vss trig vss vss sg13_hv_nmos w=10e-6 l=10e-6 ng=1 m=1
XRT trig vss vss rhigh w=0.5e-6 l=314e-6 m=1 b=0
XCS vdd s cap_cmim w=25e-6 l=25e-6 m=1
XRS s vss vss rhigh w=0.5e-6 l=8e-6 m=1 b=0
XMPB b trig vdd vdd sg13_hv_pmos w=2u l=0.45e-6 ng=1 m=1
XMNB b trig n1 vss sg13_hv_nmos w=2u l=0.45e-6 ng=1 m=1
XMSER n1 p vss vss sg13_hv_nmos w=100u l=0.45e-6 ng=4 m=1
XMFL vss m n1 vdd sg13_hv_pmos w=20u l=0.45e-6 ng=1 m=1
XMPP p m vdd vdd sg13_hv_pmos w=0.5e-6 l=2e-6 ng=1 m=1
XMNP p m vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 m=1
XMPW b vss vdd vdd sg13_hv_pmos w=0.3e-6 l=10e-6 ng=1 m=1
XMRM m vss vdd vdd sg13_hv_pmos w=0.3e-6 l=40u ng=1 m=1
XCM vss m vss vss sg13_hv_nmos w=22u l=22u ng=1 m=1
xdrv  vdd b g vss       lois_drv
xkeep g trig s en_n vss lois_keep
xpa   a    vss cparasitic C=4.67f
xpt   trig vss cparasitic C=5.47f
xpb   b    vss cparasitic C=10.78f
xps   s    vss cparasitic C=5.64f
xpg   g    vss cparasitic C=13.67f
.ends lois_trigger
