* Attempt 6 at the powered-glitch rows, hand-written; scripts/attempts.sh glitch puts this
* lois_trigger in place of spice/lois_clamp.spice's own. Attempt 5 with the memory's capacitor
* CM at 35 x 35 um (about 5 pF against MPK's 0.5 pF of gate), so that the zap cannot drag m up;
* it does not fit the macro, and is run to see whether the knee driver itself can hold the zap.
* b split from bm; m the rail's memory (0.3/20 um PMOS, gate at vss, into CM). On an unpowered rail (m low,
* p = not m high) the slope detector and the latch pull b down through MSER and MPD drives g, as
* on the landed circuit. On a powered rail MSER is off, MPD stays off, and the latch instead
* closes MPKS (gate bm) onto MPK, a 400 um PMOS whose gate is m: g follows the rail only above
* m + |Vtp|, against a resistive pull-down MNK1/MNK2 (gates trig and m) that takes g down below
* it. A diode-connected BigFET with its knee above the supply, so that no loop gain above 1 is
* needed.
.subckt lois_trigger vdd g en_n vss
xrc   vdd a bm vss       lois_rc
XMPA trig a vdd vdd sg13_hv_pmos w=10e-6 l=0.45e-6 ng=1 m=1
XMNA trig a vss vss sg13_hv_nmos w=3e-6 l=0.45e-6 ng=1 m=1
XMPF bm trig vdd vdd sg13_hv_pmos w=4e-6 l=0.9e-6 ng=1 m=1
XMNF bm trig vss vss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 m=1
XMS  b  s n1 vss sg13_hv_nmos w=200u l=0.45e-6 ng=20 m=1
XMSM bm s vss vss sg13_hv_nmos w=50u l=0.45e-6 ng=5 m=1
XCT vss trig vss vss sg13_hv_nmos w=10e-6 l=10e-6 ng=1 m=1
XRT trig vss vss rhigh w=0.5e-6 l=314e-6 m=1 b=0
XCS vdd s cap_cmim w=25e-6 l=25e-6 m=1
XRS s vss vss rhigh w=0.5e-6 l=8e-6 m=1 b=0
XMPB b trig vdd vdd sg13_hv_pmos w=2u l=0.45e-6 ng=1 m=1
XMNB b trig n1 vss sg13_hv_nmos w=2u l=0.45e-6 ng=1 m=1
XMSER n1 p vss vss sg13_hv_nmos w=200u l=0.45e-6 ng=20 m=1
XMPP p m vdd vdd sg13_hv_pmos w=0.5e-6 l=2e-6 ng=1 m=1
XMNP p m vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 m=1
XMRM m vss vdd vdd sg13_hv_pmos w=0.3e-6 l=20u ng=1 m=1
XCM vss m vss vss sg13_hv_nmos w=35u l=35u ng=1 m=1
XMPKS kk bm vdd vdd sg13_hv_pmos w=400u l=0.45e-6 ng=40 m=1
XMPK g m kk vdd sg13_hv_pmos w=400u l=0.45e-6 ng=40 m=1
XMNK1 g trig kn vss sg13_hv_nmos w=100u l=0.45e-6 ng=10 m=1
XMNK2 kn m vss vss sg13_hv_nmos w=100u l=0.45e-6 ng=10 m=1
xdrv  vdd b g vss       lois_drv
xkeep g trig s en_n vss lois_keep
xpa   a    vss cparasitic C=4.67f
xpt   trig vss cparasitic C=5.47f
xpb   b    vss cparasitic C=10.78f
xps   s    vss cparasitic C=5.64f
xpg   g    vss cparasitic C=13.67f
.ends lois_trigger
