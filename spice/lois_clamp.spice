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
* Wire loads of the nets between leaves, which the leaves' own extractions leave out (the kit's
* cparasitic, which follows the cap corner): what the drawn top cell (layout/lois_clamp.tcl) adds
* on each net, its flat extraction less the leaves' own, at the cap corner's typical value
* (scripts/wire_loads.py on build/extracted/, `make extracted`; tests/test_wire_loads.py holds
* these figures to that run). The wiring inside each leaf is in its extracted netlist.
xca   a    vss cparasitic C=4.67f   $ a: Metal3 from Mcap's S/D riser over fci to INV_A's gates
xct   trig vss cparasitic C=5.47f   $ trig: Metal4 from INV_A's drains up over fci to the keeper
xcb   b    vss cparasitic C=10.78f  $ b: the Metal5 riser from the driver's gates to fci and Mcap's gate
xcs   s    vss cparasitic C=5.64f   $ s: Metal4 from fci's s stack up to the keeper's MK3
* g: the driver's trunk stands on the BigFET's gate column (1.5 um of Metal2), and Metal4 from the
* keeper's MK1 down the macro's left side (budget 0.5 pF, R16). It sits here, at the trigger's
* output, so that benches that place the BigFET apart still see it.
xcg   g    vss cparasitic C=13.67f
.ends lois_trigger

* The BigFET with the metal of its ESD path, which a capacitance-only extraction cannot see: the
* drain and source straps and vias inside lois_bigfet at 125 C, from the geometry that
* layout/lois_bigfet.tcl draws (its printed line, `make layout`; tests/test_strap_res.py holds the
* two figures to that line). The HBM decks and the whole clamp use it.
* rstrap_g: g's route from the driver's g bus, through its trunk and the bridge onto the BigFET's
* gate column, and the gate bus down to the fingers' poly, at 125 C, in series on g (R34): the
* total of the line "g route and gate bus at 125 C" that layout/lois_clamp.tcl prints from the
* drawn top cell (the column fed at its top end); tests/test_strap_res.py holds it to that line.
* The pins of the top cell lie on the BigFET's spines, so the ESD path has no top-level metal in
* series: rstrap_d and rstrap_s are the BigFET's own (layout/lois_clamp.tcl prints the sum).
.subckt lois_bigfet_esd d g s
rstrap_d d  dx 0.0524
rstrap_g g  gx 1.0544
xbf      dx gx sx lois_bigfet
rstrap_s sx s  0.0522
.ends lois_bigfet_esd

* The whole clamp between the rail and ground; en_n active low (vss or open: armed).
.subckt lois_clamp vdd vss en_n
xtrig vdd g en_n vss lois_trigger
xbf   vdd g vss      lois_bigfet_esd
.ends lois_clamp
