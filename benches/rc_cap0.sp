* LOIS lois_rc: Mcap's capacitance at 0 V across it (a = b)
* The standby bias of the detector: rail at {vdd}, a and b both held at {vdd}, so Mcap (gate b,
* source, drain and well a) sees 0 V and sits in depletion. A 1 V AC source on b at 100 kHz reads
* C = Im(I)/(2 pi f) into b. b reaches only Mcap's gate and its own wire, so R and the well's
* junction to the substrate (both on a) stay out of the figure, which is Mcap's capacitance plus
* b's wiring capacitance on the extracted view.

Vrail vdd 0 {vdd}
Va    a   0 {vdd}
Vb    b   0 dc {vdd} ac 1

xrc vdd a b 0 lois_rc

.control
set num_threads=1
ac lin 1 100e3 100e3
let c0_pf = imag(-i(vb)) / (2 * pi * 100e3) * 1e12
print c0_pf
.endc
.end
