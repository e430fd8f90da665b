* Attempt 4 at the powered-glitch rows, hand-written; scripts/attempts.sh glitch puts this
* lois_trigger in place of spice/lois_clamp.spice's own. As attempt 1 (b split from bm; m the
* rail's memory, several us; x = vdd > m + |Vtp|; MRB lifts b while x is low), with the slope
* detector's pull on b cut to 30 um (MS): b now carries the driver's gates alone, about 2 pF
* against some 14 pF with Mcap, so the zap's s (1 to 2.5 V) still pulls it down at once while a
* glitch's s (0.7 to 1 V) pulls it slowly; MRB 20 um; y = not x pulls g through a 20 um MR; the
* latch holds b through a 1 um MNB, which MRB overcomes.
.subckt lois_trigger vdd g en_n vss
xrc   vdd a bm vss       lois_rc
XMPA trig a vdd vdd sg13_hv_pmos w=10e-6 l=0.45e-6 ng=1 m=1
XMNA trig a vss vss sg13_hv_nmos w=3e-6 l=0.45e-6 ng=1 m=1
XMPF bm trig vdd vdd sg13_hv_pmos w=4e-6 l=0.9e-6 ng=1 m=1
XMNF bm trig vss vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 m=1
XMS  b  s vss vss sg13_hv_nmos w=30u l=0.45e-6 ng=3 m=1
XMSM bm s vss vss sg13_hv_nmos w=50u l=0.45e-6 ng=5 m=1
XCT vss trig vss vss sg13_hv_nmos w=10e-6 l=10e-6 ng=1 m=1
XRT trig vss vss rhigh w=0.5e-6 l=314e-6 m=1 b=0
XCS vdd s cap_cmim w=25e-6 l=25e-6 m=1
XRS s vss vss rhigh w=0.5e-6 l=8e-6 m=1 b=0
* b's own inverter from trig
XMPB b trig vdd vdd sg13_hv_pmos w=2u l=0.45e-6 ng=1 m=1
XMNB b trig vss vss sg13_hv_nmos w=1u l=0.45e-6 ng=1 m=1
* memory of the rail: m follows vdd through a long PMOS (gate at vss) into Cm
XMRM m vss vdd vdd sg13_hv_pmos w=0.3e-6 l=20u ng=1 m=1
XCM vss m vss vss sg13_hv_nmos w=15u l=15u ng=1 m=1
* comparator: x high when vdd > m + |Vtp|
XMC x m vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XRX x vss vss rhigh w=0.5e-6 l=8u m=1 b=0
* release: b pulled up while x is low
XMRB b x vdd vdd sg13_hv_pmos w=20u l=0.45e-6 ng=2 m=1
XMPY y x vdd vdd sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 m=1
XMNY y x vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 m=1
XMR g y vss vss sg13_hv_nmos w=20u l=0.45e-6 ng=2 m=1
xdrv  vdd b g vss       lois_drv
xkeep g trig s en_n vss lois_keep
xpa   a    vss cparasitic C=4.67f
xpt   trig vss cparasitic C=5.47f
xpb   b    vss cparasitic C=10.78f
xps   s    vss cparasitic C=5.64f
xpg   g    vss cparasitic C=13.67f
.ends lois_trigger
