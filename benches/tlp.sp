* LOIS: transmission-line pulse into the unpowered clamp (tlp)
* A charged-line TLP: a 50 ohm line charged to twice tlp_v and switched into the tester's 50 ohm
* system sends the clamp an incident pulse of tlp_v behind 50 ohm for twice the line's delay; the
* system absorbs the clamp's reflection, and a cable longer than half the pulse keeps every
* re-reflection out of it. At the clamp's pins that is a pulse source of open-circuit height tlp_v
* behind 50 ohm, with the edges of the tester's rise-time filter, which this deck draws. A charged
* T element would need an ideal switch and a filter of its own to give the same 10 ns edges, and
* would change nothing in the 70 to 90 % window. The pulse is 100 ns wide at half height with
* 10 ns rise and fall: 0 to tlp_v from 0 to 10 ns, held to 100 ns, back to 0 at 110 ns.
* The clamp is the whole lois_clamp of spice/lois_clamp.spice (trigger, BigFET and the ESD path's
* strap resistance in series), unpowered, en_n tied low through 10 kOhm as in hbm.sp; every node
* starts at 0 V (uic). The pulse alone sets the rail, so the corner's vdd has no place in the
* deck (`make tlp` runs one corner a call). Read at the clamp's pins: v_pin (vdd to vss, vss is
* ground), i_pin into vdd through a 0 V source, and the BigFET's drain current i_d, the current of
* its drain strap. The table (time, src, v_pin, i_pin, i_d) goes to tlp.dat in the run folder;
* scripts/tlp.py (the bench's post) prints v_avg_v, i_avg_a and id_avg_a (each averaged over 70 to
* 90 % of the pulse, 75 to 95 ns) and peak_v (the rail's peak over the run). Channel only: the
* kit's MOS models hold no snapback and no failure.
.include ../spice/lois_clamp.spice

* The pulse's open-circuit height: `make tlp` sweeps it with --at tlp_v= (6 to 130 V: 0.1 to 2.5 A).
.param tlp_v = 60
Vtlp  src  0    PULSE(0 {tlp_v} 0 10n 10n 90n)
Rline src  npin 50
Vpin  npin vdd  0

* en_n tied low through a resistor: the clamp is armed
Ren   en_n 0 10k

xclamp vdd 0 en_n lois_clamp

* 10n: its figures move by at most 0.003 % against 1n at tt and 2.5 A (doc/design-notes.md). The
* step is the solver's below that: ngspice also caps it at a fiftieth of the run (3 ns), and 50n
* gives the same figures.
.tran 10n 150n uic

.control
set num_threads=1
save all @r.xclamp.xbf.rstrap_d[i]
run
let v_pin = v(vdd)
let i_pin = i(vpin)
let i_d = @r.xclamp.xbf.rstrap_d[i]
set wr_singlescale
set wr_vecnames
wrdata tlp.dat src v_pin i_pin i_d
.endc
.end
