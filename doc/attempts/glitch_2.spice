* Attempt 2 at the powered-glitch rows, hand-written; scripts/attempts.sh glitch puts this
* lois_trigger in place of spice/lois_clamp.spice's own. As attempt 1 (b split from bm, m the
* rail's memory, x = vdd > m + |Vtp|), but x gates b's pull-downs: the slope detector's MS and the
* latch's MNB reach vss only through MXB (gate x), MRB (20 um) lifts b while x is low, and y = not x
* pulls g through a 1 um MR: latched on a powered rail, x -> b -> g is meant to hold the rail at L.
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
XMNB b trig n1 vss sg13_hv_nmos w=4u l=0.45e-6 ng=1 m=1
XMXB n1 x vss vss sg13_hv_nmos w=100u l=0.45e-6 ng=4 m=1
XMRB b x vdd vdd sg13_hv_pmos w=20u l=0.45e-6 ng=2 m=1
XMC x m vdd vdd sg13_hv_pmos w=4u l=0.45e-6 ng=1 m=1
XRX x vss vss rhigh w=0.5e-6 l=8u m=1 b=0
XMPY y x vdd vdd sg13_hv_pmos w=1e-6 l=0.45e-6 ng=1 m=1
XMNY y x vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 m=1
XMR g y vss vss sg13_hv_nmos w=1u l=0.45e-6 ng=1 m=1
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
