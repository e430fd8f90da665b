* LOIS: the BigFET's drain current at Vgs = Vds = 3 V (bigfet_id3)
* The clamp transistor alone, source and body grounded, gate and drain both held at 3.0 V:
* about the rail and gate levels at which the BigFET must carry the 2 kV zap's peak of 1.33 A.
* A single DC operating point; no self-heating or snapback is modelled, and the ESD path's
* strap resistance (printed by the layout script) is not in the extracted netlist.

Vd d 0 3.0
Vg g 0 3.0

xbf d g 0 lois_bigfet

.control
set num_threads=1
op
let id_a = -i(vd)
print id_a
.endc
.end
