* LOIS power-rail ESD clamp: the levels above the xschem leaf cells (hand-written).
* Leaves (netlisted by `make netlists` into build/): lois_rc, lois_fci, lois_drv, lois_keep, lois_bigfet.
* Signoff supplies the leaves; a bench includes this file.

* Detector, feedback-control inverter, driver and keeper: everything but the BigFET.
* Kept apart so that the same detector can drive another clamp, and so that a bench can
* reach the BigFET's drain current as a top-level instance (.probe i(xbf)).
.subckt lois_trigger vdd g en_n vss
xrc   vdd a b vss       lois_rc
xfci  vdd a trig b vss  lois_fci
xdrv  vdd b g vss       lois_drv
xkeep g trig en_n vss   lois_keep
.ends lois_trigger

* The whole clamp between the rail and ground; en_n active low (vss or open: armed).
.subckt lois_clamp vdd vss en_n
xtrig vdd g en_n vss lois_trigger
xbf   vdd g vss      lois_bigfet
.ends lois_clamp
