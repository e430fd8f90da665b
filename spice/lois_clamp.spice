* LOIS power-rail ESD clamp: the levels above the xschem leaf cells (hand-written).
* Leaves (netlisted by `make netlists` into build/): lois_rc, lois_fci, lois_drv, lois_keep, lois_bigfet.
* Signoff supplies the leaves; a bench includes this file.

* Detector, feedback-control inverter, driver and keeper: everything but the BigFET.
* Kept apart so that the same detector can drive another clamp, and so that a bench can
* reach the BigFET's drain current as a top-level instance (.probe i(xbf)).
.subckt lois_trigger vdd g en_n vss
xrc   vdd a b vss       lois_rc
xfci  vdd a trig b s vss lois_fci
xdrv  vdd b g vss       lois_drv
xkeep g trig s en_n vss lois_keep
* Estimated wire loads of the nets between leaves, which no layout draws (the kit's
* cparasitic, which follows the cap corner). The wiring inside a drawn leaf is extracted.
xca   a    vss cparasitic C=5f     $ a: R to INV_A's gates, short
xct   trig vss cparasitic C=5f     $ trig: INV_A to INV_FB and the keeper, kept light
xcb   b    vss cparasitic C=20f    $ b: INV_FB to Mcap's gate, the driver's 850 um of gate and MS's drain
xcs   s    vss cparasitic C=5f     $ s: the slope detector to the keeper's MK3, short
* g's route from the driver to the BigFET's gate bus: at most 0.5 pF (the peak moves about
* 0.16 V a pF); about 100 um of wide metal beside the array, estimated at 0.2 pF. It sits here,
* at the trigger's output, so that benches that place the BigFET apart still see it.
xcg   g    vss cparasitic C=200f
.ends lois_trigger

* The BigFET with the metal of its ESD path, which a capacitance-only extraction cannot see: the
* drain and source straps and vias inside lois_bigfet at 125 C, from the geometry that
* layout/lois_bigfet.tcl draws (its printed line, `make layout`; tests/test_strap_res.py holds the
* two figures to that line). The HBM decks and the whole clamp use it.
* rstrap_g: g's route from the driver and the gate bus down to the fingers' poly at 125 C, in
* series on g (R34): the total of the line "g route and gate bus at 125 C" that
* layout/lois_bigfet.tcl prints, the drawn bus (0.4866 ohm) plus its estimate of the top cell's
* route (Metal2, 10 um by 100 um: 1.1844 ohm); tests/test_strap_res.py holds it to that line.
.subckt lois_bigfet_esd d g s
rstrap_d d  dx 0.0524
rstrap_g g  gx 1.6710
xbf      dx gx sx lois_bigfet
rstrap_s sx s  0.0522
.ends lois_bigfet_esd

* The whole clamp between the rail and ground; en_n active low (vss or open: armed).
.subckt lois_clamp vdd vss en_n
xtrig vdd g en_n vss lois_trigger
xbf   vdd g vss      lois_bigfet_esd
.ends lois_clamp
