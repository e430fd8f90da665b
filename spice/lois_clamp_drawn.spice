* LOIS, the drawn macro as its five leaves alone (hand-written): the netlist that the top cell's
* layout (layout/lois_clamp.tcl) is matched against in signoff/lois_clamp.toml. It holds no strap
* resistance and no wire load: those are no drawn devices. `make netlists` writes it with the five
* leaves' netlists in front into build/lois_clamp.spice (scripts/netlist_top.tcl).
* The simulation view with the ESD path's metal and g's route in series is lois_clamp in
* spice/lois_clamp.spice; the nets here carry its names.
.subckt lois_clamp vdd vss en_n
xrc   vdd a b vss        lois_rc
xfci  vdd a trig b s vss lois_fci
xdrv  vdd b g vss        lois_drv
xkeep g trig s en_n vss  lois_keep
xbf   vdd g vss          lois_bigfet
.ends lois_clamp
