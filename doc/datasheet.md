# LOIS — power-rail ESD clamp for a 1.2 V core rail, IHP SG13G2

## Description

LOIS is a rail-to-rail ESD clamp for an always-on 1.2 V core supply. A feedback-control-inverter
detector with a slope detector beside it drives a 6000 um sg13_hv NMOS BigFET. The detector's MOS
capacitor sits between two nodes that both settle to vdd in standby, so it carries no voltage and
no gate current; standby leakage is 0.21 nA at 27 C. The slope detector (a MIM capacitor into a
small resistor, about 35 ns) fires the clamp on a zap's edge from any starting level of the rail,
and stays off on a power-up of 100 ns or slower and on the specification's powered step.

- Supply rail: 1.08 to 1.32 V; junction temperature -40 to 125 C.
- 2 kV HBM into the unpowered rail: peak rail 2.38 V; the BigFET carries 1.29 A. On the whole
  drawn macro, extracted, at tt: 2.11 V.
- The 2 kV figures are with 100 pF of core load on the rail. A rail with tens of nF of decoupling
  rises too slowly under a zap for the slope detector. With 30 nF the clamp does not fire at
  ss_hot or ss_cold, and the zap's charge alone takes the rail above 3.3 V (extracted leaves,
  bench hbm's network with the core load changed, run by hand: no committed bench).
- 2 kV HBM onto a charged or powered rail: a second zap 100 us after the first 2.62 V; onto a rail
  left at 0.3 to 0.95 V, 2.78 V at worst; onto the rail powered at 1.2 V, 2.78 V (`make hbm-pre`);
  onto the rail fed at 1.32 V from a source that cannot sink, 3.15 V (row `hbm_powered`).
- Supply glitches on the powered rail: 0.8 V or less (1 ns edges) never fires; from 0.9 V (ff_hot)
  to 1.2 V (ss_cold) the latch holds the rail at 0.74 to 0.88 V for up to 2.3 us (see Powered
  rail: the glitch rows are not met yet).
- -2 kV HBM: the rail at -3.13 V at worst.
- Standby current: 0.21 nA (27 C, 1.2 V, typical), 401 nA (125 C, 1.32 V, fast).
- Power-on: 1.1 uA peak on a 10 us ramp, 12.4 uA on a 1 us ramp. **Fastest safe rise time
  100 ns at every corner.**
- The powered step (0.5 V in 10 ns on 1.32 V) leaves g at 8 mV: no fire.
- Area: the macro `lois_clamp` is 103.7 x 134.9 um, 13,989 um2 (the four core cells 4,988 um2,
  the BigFET 7,417 um2). No logic.
- Views: the macro's layout and LEF (`lef/lois_clamp.lef`), an xschem symbol
  (`xschem/lois_clamp.sym`), xschem schematics of the leaves, extracted netlists, a Verilog-A model
  (`model/lois_clamp.va`, OpenVAF) with fitted cards for the five corners (`model/cards/`), and a
  simulated TLP curve.

Each figure below names its view and its run. Views:
- **extracted**: transistors with all five leaves drawn and extracted, and the ESD path's strap
  resistance in series.
- **schematic**: the xschem leaves with estimated wire loads.
- **model**: the Verilog-A model, fitted at that corner from block benches on the extracted leaves.

"signoff run" means `signoff run signoff/lois.toml`, as `make test` runs it. The README names the
commit of the run.

## Pins

| pin | type | function | LEF (`lef/lois_clamp.lef`) |
|---|---|---|---|
| `vdd` | power | the protected 1.2 V core rail; the BigFET's drain | TopMetal2, x 0 to 7.9, y 0.27 to 71.81 um: over the BigFET's drain spine |
| `vss` | ground | ground; the BigFET's source and body, and the substrate ties | TopMetal2, x 95.0 to 102.9, y 0.27 to 71.81 um: over its source spine |
| `en_n` | input, active low | disable. Held low, tied to vss or left open, the clamp is armed. | Metal2, x 0 to 16.19, y 115.0 to 115.9 um, at the left edge |

Land the rail's power grid or pad-ring bus on the vdd and vss pins: the ESD current enters the
BigFET's spines there, and the figures below count no metal between the pins and the spines. The
straps that continue up the macro's edges feed the core cells only and are OBS in the LEF. The
macro is 103.7 x 134.9 um (LEF SIZE from Magic's outline); every other layer up to TopMetal2 is OBS
over it.

**The en_n rule.** Drive en_n high only from a source that vdd does not feed, and at least 1 us
before vdd rises. The clamp then stays off through a power-up as fast as 5 ns: bench `enpup`,
row `enpup_off`, 0.33 uA at ff_hot against 100 uA (extracted, signoff run). The keeper holds g,
trig and the slope detector's node low while en_n is high.

en_n driven high at 1.32 V through 10 kOhm draws 3.9 to 9.0 uA, through the keeper's filter
resistors (rhigh, which falls with temperature) to vss: row `en_high`, 9.0 uA worst at ss_hot
(extracted, signoff run).

Tied to vdd, en_n is misused. The armed clamp fires on a fast power-up (bench `enpuptied`,
printed only). en_n left open (0.3 pF to each rail) does not disable the clamp during a zap (row
`hbmopen_peak`, 2.378 V at ss_hot). Logic on the protected rail may drive en_n only if it is no
stronger than the inverter of bench `hbminv`, a 2 um sg13_hv PMOS (row `hbminv_peak`, 2.378 V at
ss_hot; both rows extracted, signoff run). The kit's sg13g2_inv_2 and stronger cells, supplied from
the zapped rail with their input low, disable the clamp in the middle of a 2 kV zap at ss_hot, and
the rail then rises above 3.3 V (extracted leaves, bench hbminv with the kit's cell in place of its
inverter, run by hand: no committed bench).

## Behaviour

- **Zap, from any starting level.** A zap climbs 1 to 2 V/ns. CS lifts the slope detector's node
  near the rail, MS pulls b down, and the driver takes g up with the rail, so the BigFET conducts;
  a, dragged down with b through Mcap, lifts trig, and INV_FB holds b low. R then charges a
  through Mcap until INV_A trips. CT on trig slows the release, so the clamp holds until the rail
  has collapsed: 915 ns at ff_hot, 1.81 us at ss_cold and 1.52 us at tt (extracted, signoff run,
  bench hbm).
- **Second zap and charged rail.** Two 2 kV zaps 100 us apart: the first leaves the rail at up to
  0.86 V (ss_cold, where nothing drains it), and the second reaches 2.618 V (row `hbm_twice`,
  extracted, signoff run). `make hbm-pre` (`doc/hbm_pre.md`, extracted, this circuit) zaps a rail left floating
  at 0.3, 0.6 and 0.95 V and a rail held through 10 ohm:
  - **Arming level: 0.95 V or higher.** Every floating precharge tried stays under 3.3 V at every
    corner, 2.777 V at worst (from 0.95 V at ss_hot).
  - **Zap on the rail powered at 1.2 V: 2.781 V** at worst (ss_hot); held at the corner's own
    supply, 2.710 V at worst (ff_hot, 1.32 V). Both hold the rail from a source that sinks; from
    one that cannot, as an always-on regulator cannot, see Powered rail below.
  - A clamp that fires on a powered rail draws the supply for the time-out: a latch forced on with
    the rail powered through 10 ohm times out in 2.30 us at worst (row `latch_timeout`); a supply
    glitch that fires it does the same (see Powered rail).
- **Negative zap.** At -2 kV the BigFET's drain junction and its channel in reverse carry the
  zap; MGN holds g near vss so that the channel conducts. The rail reaches -3.134 V at ss_hot
  (row `hbm_neg_rail`, limit -3.3 V), and Mcap holds 0.50 V (row `hbm_neg_mcap`).
- **Powered step: no fire.** A 0.5 V, 10 ns step on a rail at 1.32 V (0.05 V/ns) lifts the slope
  detector's node a fraction of MS's threshold: g reaches 8.2 mV at worst (row `step_nofire`,
  ss_hot) and never 0.1 V (row `step_release`, 0 us at every corner).
- **Power-up from 0 V.** INV_FB holds b at the rail; b carries no capacitor of its own and follows
  the ramp, and Mcap drags a along, so the loop settles off.
  - Peak BigFET current on a 10 us ramp: 1.08 uA at ff_hot; over 30 mismatch samples the worst
    is 1.11 uA, and trig stays at or below 3.3 mV. On a 1 us ramp: 12.4 uA at worst (ss_cold;
    row `por_fast`), 8.30 uA worst of 30 samples at ff_hot (row `por_fast_mc`).
  - **Fastest safe rise time: 100 ns at every corner** (tt, ss_hot, ss_cold, ff_hot, ff_cold),
    the shortest ramp of the sweep at which the BigFET stays at or below 100 uA, every slower ramp
    too; at 50 ns every corner passes 100 uA. Source: `make por-sweep` (this circuit, `doc/por_sweep.md`,
    extracted), from 100 us down to 100 ns at every corner and on until each corner passes.
  - A faster power-up is safe with the en_n rule above.

## Powered rail

LOIS serves an always-on domain, so it spends its life on a powered rail. Three events on the
rail fed at 1.32 V, the top of the supply, at every corner's process and temperature (extracted,
signoff run, unless named):
- **Powered step** (+0.5 V in 10 ns, held): no fire; g reaches 8.2 mV at worst (row
  `step_nofire`, ss_hot).
- **Powered zap** (bench `hbmpwr`: 2 kV onto the rail fed through 10 ohm from a source that
  cannot sink, as an always-on regulator cannot): **3.148 V** at worst (ss_hot; row
  `hbm_powered`, 3.3 V), one conduction interval at every corner, and the BigFET at 0.33 uA 10 us
  after (ff_hot). Once the hold ends, the zap's leftover charge lifts the rail, which nothing
  sinks: to 2.93 V at ss_cold, under the peak (printed by the bench, `peak_after_v`).
- **Supply glitch** (bench `glitch`: +0.5 to +2.0 V with 1 ns edges for 100 ns at the 10 ohm
  feed's source, 100 pF of core load). **The landed clamp fails its glitch rows.** A glitch of
  0.9 V at ff_hot, 1.0 V at ff_cold, 1.1 V at tt and ss_hot and 1.2 V at ss_cold fires the slope
  detector, and the latch then holds the BigFET on until the RC times out, 0.6 to 2.3 us, drawing
  more than the feed gives: the rail stays at 0.74 to 0.88 V, under the 1.08 V floor of the
  supply, and at ff_hot the BigFET still draws 54 mA 1 us after the glitch. **Glitches of 0.8 V
  or less (1 ns edges) fire at no corner.** Rows `glitch_sag` (+1.0 V: 0.750 V at ff_hot),
  `glitch_sag_tall` (+1.5 V: 0.743 V at ff_hot, unmet at every corner) and `glitch_after`
  (54 mA at ff_hot) stand unmet in `signoff/pending`, after nine recorded attempts: six at a hold
  that ends with the event (design note 50), and three on route 7, a capacitance of 6.2 pF on the
  driver's input b with a pull-up from vdd, so that the driver's PMOS clamps the glitch's edge as a
  knee before the slope detector can set the latch (design notes 53 to 56). Route 7 met the three
  glitch rows at every corner on the schematic, and its third attempt lowered the powered zap to
  3.084 V at ss_hot (3.195 V for the landed trigger on the same schematic run), but each attempt
  left rows that this circuit meets: the zap's tail after the hold (`hbm_after` 1.71 V and
  `hbm_twice` 3.47 V at ss_hot) and en_n's keeper (`enpup_off`, 53 mA at ff_hot) in the best one
  (`doc/attempts/glitch_{0,7,8,9}.txt`, `scripts/attempts.sh glitch 0 7 8 9`, schematic view).

Smallest glitch that takes the rail under 1.08 V or leaves the BigFET over 100 uA 1 us after
(`make glitch-sweep`, `doc/glitch_sweep.md`, extracted, this circuit):

| corner | smallest failing glitch | the rail's lowest value there |
|---|---|---|
| tt | 1.1 V | 0.820 V |
| ss_hot | 1.1 V | 0.861 V |
| ss_cold | 1.2 V | 0.884 V |
| ff_hot | 0.9 V | 0.752 V, and 54 mA 1 us after |
| ff_cold | 1.0 V | 0.770 V |

![The rail's lowest value against the glitch's height, every corner](plots/glitch_sweep.png)

Beside it, the kit's RC-triggered supply clamp (`sg13g2_IOPadVdd`), which has no latch, on the
same glitch (`make kit-glitch`, `doc/kit_glitch.md`; the kit's schematic netlist, not LOIS): where
its runs finished (ss_cold and ff_cold at +1.0 and +1.5 V, ff_hot at +1.0 V) it never reaches
1 mA. Its BigFET's peak is 0.28 to 0.29 mA at +1.0 V and 0.41 to 0.43 mA at +1.5 V (of the order of
its drain's displacement current on the rail's edge; the run does not separate the two), and the
rail does not sag (1.319 V). At tt and
ss_hot, both heights, and ff_hot at +1.5 V the runs did not finish within 10,000 time points (a
finished run takes about 5,090): tt and ss_hot stall on the power-up ramp (at 1.64 and 2.19 us),
ff_hot at +1.5 V on the glitch's edge (design note 58), so there is no figure there. What the kit's clamp gives up for it is the hold: it conducts
only while its RC detector is tripped, and on a powered rail a glitch barely trips it.

Until the glitch rows are met, a user who must keep the always-on rail above 1.08 V through
supply glitches keeps them at or under 0.8 V on the rail (1 ns edges), or filters them before
the rail; the powered zap and every unpowered row hold as listed.

## Locked rows of the specification

All figures are at the worst corner. The limits are in `signoff/lois.limits.toml`.

| row | limit | figure | view | where | run |
|---|---|---|---|---|---|
| `main_tt` | BigFET peak current under 2 kV HBM at least 1.2 A | 1.292 A | extracted | tt | signoff run, bench hbm |
| `main` | the same at every corner | 1.292 A | extracted | ff_cold | signoff run, bench hbm |
| `hbm_peak` | peak rail under 2 kV HBM at most 3.3 V | 2.378 V | extracted | ss_hot | signoff run, bench hbm |
| `hbm_on` | on-time (g above 0.5 V) at least 500 ns | 915 ns | extracted | ff_hot | signoff run, bench hbm |
| `step_release` | g below 0.1 V within 10 us of a 0.5 V step at 1.32 V | 0 us | extracted | every corner | signoff run, bench step |
| `leak_tt` | standby current at most 50 nA (1.2 V, 27 C, tt) | 0.206 nA extracted; 0.206 nA schematic | extracted; schematic | tt | signoff run; `signoff run signoff/lois_schematic.toml` |
| `leak_ff_hot` | standby current at most 20 uA (1.32 V, 125 C, ff) | 401 nA | extracted | ff_hot | signoff run, bench leak |
| `cap_v` | standby voltage across Mcap at most 50 mV | 0.091 mV | extracted | ff_hot | signoff run, bench leak |
| `por_peak` | BigFET current on a 10 us ramp to 1.32 V at most 100 uA | 1.08 uA | extracted | ff_hot | signoff run, bench por |
| `por_peak_mc` | the same, 30 mismatch samples at tt, ss_cold and ff_hot | 1.11 uA | extracted | ff_hot | signoff run, bench por |
| `latch_off` | trig at most 0.3 V over the ramp and 10 us after, 30 samples | 0.0033 V | extracted | ff_hot | signoff run, bench por |
| `model_agree` | the model's 2 kV peak within 10 % of the transistors' | 0.57 % | model against extracted | ff_cold | signoff run, bench model |
| `por_1us` (stretch) | BigFET current on a 1 us ramp at most 1 mA, tt | 10.2 uA | extracted | tt | signoff run, bench por1us |
| `model_3kv` (stretch) | 3 kV HBM peak at most 3.3 V, tt, on the model | 2.508 V | model | tt | signoff run, bench model |

The project also sets rows of its own in `signoff/lois.toml` (extracted, signoff run, worst
corner):
- HBM under 30 mismatch samples at every corner: 2.381 V; the 2 kV peak at most 2.9 V at every
  corner (`hbm_margin`): 2.378 V.
- The 1 us ramp at every corner (`por_fast`): 12.4 uA; 30 samples at ff_hot and ss_hot: 8.30 uA.
- Two zaps 100 us apart (`hbm_twice`): 2.618 V; -2 kV (`hbm_neg_rail`): -3.134 V; Mcap then
  (`hbm_neg_mcap`): 0.50 V.
- The powered step (`step_nofire`): g at 8.2 mV against 0.25 V.
- g on the 10 us ramp at ff_hot (`por_g`): 0.053 V against 0.08 V.
- The rail after release: 0.86 V against 1.32 V. Mcap's oxide under a zap: 0.51 V.
- The turn-on rail: 2.373 V against 2.5 V.
- The model's spike: 1.6 %. The model's plateau: 0.57 %.
- The whole drawn macro (`signoff run signoff/lois_clamp.toml`, its own rows): the 2 kV peak at tt
  on its flat extraction, 2.113 V against 3.3 V and 2.9 V (`hbm_top`, `hbm_top_margin`), with the
  ESD path's metal at the pins and g's route left out (design note 45); the area 13,989 um2
  against 14,000 (`macro_area`).

- The powered zap (`hbm_powered`): 3.148 V against 3.3 V, one pulse, 0.33 uA 10 us after.

Two architecture budgets are out of reach after three recorded attempts each on this circuit,
and the three glitch rows after nine (see Powered rail). They are printed as unmet in
`signoff/pending`:
- hold 0.917 us against 1.0 us;
- g tracking the rail at -1.02 V against -0.3 V (best attempt -0.95 V);
- the rail under a +1.0 V glitch at 0.750 V (ff_hot), under +1.5 V at 0.743 V (ff_hot), against
  1.08 V; the BigFET 1 us after a glitch at 54 mA (ff_hot) against 100 uA.

The specification's limits that the first two budgets serve are met; the glitch rows are the
project's own, and no limit of the specification covers them.

## ESD coverage

**Transistor-level HBM covers only the MOS channel, not snapback or thermal failure.** The
benches simulate the kit's PSP models. These models have no parasitic bipolar snapback, no
second breakdown, no self-heating and no oxide or junction failure. A peak rail of 3.3 V or less
shows that the BigFET's channel carries the zap at that voltage. It does not show that any device
survives the energy. That needs silicon (TLP, HBM testing) or a failure model outside this kit.

HBM from 0.5 to 4 kV (`make records`; `doc/records.md`, `doc/hbm_kv.md`; this circuit, with the
top cell's drawn wire loads and g route):

![HBM peak against kV, model and transistors](plots/hbm_kv.png)

- The transistor points (extracted) at 0.5, 2, 3 and 4 kV come from `make hbm-kv`. The model's
  sweep in 0.5 kV steps comes from `make records-model`.
- At 4 kV, ss_hot reaches 3.482 V on the transistors, over 3.3 V. Every other corner stays at or
  under 3.082 V. 3 kV stays at or below 2.938 V.
- The model lies within -2.7 % to +1.0 % of the transistors at every transistor point
  (`doc/records.md`; the -2.7 % at 4 kV at ss_cold).

The rail and the BigFET's gate under 2 kV at tt and at the worst corner, ss_hot (extracted;
`signoff sim signoff/lois.toml hbm --corner tt,ss_hot --samples 0`, `make plots-hbm`):

![HBM rail and gate](plots/hbm_waves.png)

The peak has two parts:
- a turn-on spike near 2 ns;
- a plateau at 10 ns, with g on the rail and the BigFET a diode carrying 1.29 A, which is highest
  at the hot corners (2.378 V at ss_hot).

## Power-on current against rise time

![Power-on current against rise time](plots/por_rise.png)

- The plot shows the BigFET's peak drain current on a ramp to 1.32 V through 10 Ohm into 100 pF.
- Transistor points (extracted) are at 100, 10, 5, 2, 1, 0.5, 0.2, 0.1 and 0.05 us, from `make
  por-sweep`: every corner stays at or below 100 uA down to 100 ns, and passes it at 50 ns.
- The model's sweep runs from 1 us to 1 ms, three points a decade, from `make records-model`.
- Before the model's sweep was recorded, the model matched the transistors at 1 and 10 us at
  every corner, within a factor of 1.00 to 1.16 (`doc/records.md`).

## Area and layout

| cell | area (um2) | contents |
|---|---|---|
| `lois_rc` | 2018.4 | R (rppd 0.5 x 800 um), Mcap (sg13_lv PMOS 30 x 30 um in its own n-well) |
| `lois_fci` | 1067.6 | INV_A, INV_FB (MPF 4/0.9 um), CT (hv NMOS 10 x 10 um), RT (rhigh 0.5 x 314 um), the slope detector: CS (MIM 25 x 25 um, over the other devices), RS (rhigh 0.5 x 8 um), MS (hv NMOS 200 um) |
| `lois_drv` | 1484.7 | driver: hv PMOS 800 um, hv NMOS 50 um (MND) and 200 um (MGN), RG (rhigh 0.5 x 94 um) |
| `lois_keep` | 417.1 | en_n filter (RF, RPD rhigh), keepers MK1, MK2, MK3 |
| `lois_bigfet` | 7417.0 | 600 fingers of 10 x 0.45 um in six rows, ptap rows and ring, the gate bus |
| the four core cells | 4987.8 | budget 6,000 um2 |
| **`lois_clamp`** | **13989** | the macro: the five cells, the supply straps and the wires between them, 103.7 x 134.9 um; budget 14,000 um2 |

- The areas are the drawn cells' `area_um2`, from `signoff run signoff/lois_<cell>.toml`. Every
  cell, and the macro, has zero DRC errors and an LVS match (the macro against its five cells
  alone).
- The ESD path's metal, pin to fingers, is 0.0524 ohm on the drain and 0.0522 ohm on the source at
  125 C (0.1046 ohm against 0.15 ohm): the macro's pins lie on the BigFET's spines, so its own
  straps add nothing in series. g's route from the driver and the gate bus: 1.054 ohm at 125 C
  against 2 ohm (the driver's trunk 0.293, a 1.5 um bridge 0.044, the gate column fed at its top
  0.307, the rest of the bus 0.410). `layout/lois_bigfet.tcl` and `layout/lois_clamp.tcl` print
  these from their own geometry, and the HBM decks put them in series.
- The wires between cells add 4.7 fF on a, 5.5 on trig, 10.8 on b, 5.6 on s and 13.7 fF on g
  (the macro's extraction less the cells' own, `scripts/wire_loads.py`).
- Layout rules, measured on the GDS by `scripts/layout_rules.py` (`make test`):
  - LU.b, the farthest N+ from a substrate tie: 5.67 um worst, in the BigFET, against 20 um.
  - The least space beside wide metal: 1.005 um on Metal5 (the b wire beside fci's MIM plate, in
    the macro) and 1.70 um on Metal3 and Metal4, against 0.6 um.

![The macro](plots/lois_clamp.png)

![BigFET layout](plots/lois_bigfet.png)

![Core cells](plots/lois_core.png)

## Schematic symbol

`xschem/lois_clamp.sym` (pins vdd at the top, vss at the bottom, en_n on the left) netlists as one
instance of `lois_clamp` and brings in `spice/lois_clamp.spice` itself. Put the IP's `xschem/` on
xschem's library path; the testbench needs the kit's corner libraries and OSDI models and the five
cells' netlists (extracted: `make extracted`). `tests/cases/lois_clamp_user.sch` is a worked
example with the 2 kV HBM network (`tests/test_symbol.py`).

![Symbol](plots/lois_clamp_sym.png)

## TLP curve (simulated)

100 ns pulses with 10 ns rise and fall from a 50 ohm source; voltage and current averaged over 70
to 90 % of the pulse at the clamp's pins, en_n low, the rail unpowered (extracted cells with the
ESD path's metal in series; `make tlp`, `doc/tlp.md`, `doc/records/tlp.csv`). **The curve shows
the MOS channel only**: transistor-level simulation models no snapback and no failure current
(It2), so a tester's curve can leave it where the drain junction breaks down or the device fails.

| corner | on-resistance, 0.5 to 2.6 A fit (ohm) | rail at 1.33 A (V) |
|---|---:|---:|
| tt | 0.735 | 2.073 |
| ss_hot | 0.882 | 2.403 |
| ss_cold | 0.766 | 2.118 |
| ff_hot | 0.760 | 2.123 |
| ff_cold | 0.638 | 1.834 |

The clamp conducts from the lowest level, 0.1 A; at 2.5 A it holds 2.59 V (ff_cold) to 3.43 V
(ss_hot). About 0.105 ohm of the on-resistance is the drain and source straps.

![TLP curve](plots/tlp.png)

## The Verilog-A model

`model/lois_clamp.va` has the ports `vdd vss en_n`, continuous time and no events.

**Using the model without a fit.** Its fitted cards for the five corners are committed in
`model/cards/lois_clamp_<corner>.mod` (tt, ss_hot, ss_cold, ff_hot, ff_cold). Each is generated by
the command bench `model` (`model/run.py`), as its first line says; its second line names the
corner's temperature; every parameter is written to 6 significant digits, sorted, one a line.
signoff's `[[rebuilt]]` check holds each card equal to the one the bench has just fitted, so a
cell change that moves the fit fails until the cards are renewed (`make model-cards`, then copy
`build/model/cards/*.mod` to `model/cards/`). The cards rebuild byte for byte on another host:
every fit runs to its optimum, a parameter that ends on a bound is written as the bound (0, not
1e-19), and the bench pins its own arithmetic (OpenBLAS's Prescott kernel on one thread, numpy's
baseline SIMD alone, numpy 2.4.6 and scipy 1.17.1 as CI installs them);
`tests/test_card_generator.py` fits each corner again with the caller asking for other OpenBLAS
kernels, numpy's AVX2 and AVX-512 paths and eight threads, and gets the same bytes (design note
52). To use a card:
1. `make model` builds `build/model/lois_clamp.osdi` (OpenVAF).
2. In the deck: `pre_osdi build/model/lois_clamp.osdi` at the top of `.control`, `.include` one
   card, and `.temp` set to the card's temperature (27, 125, -40, 125, -40 C for tt, ss_hot,
   ss_cold, ff_hot, ff_cold).
3. The clamp is `N1 vdd 0 en_n lois_clamp_fit`, with en_n low (armed).

`model/example.sp` is such a deck with the `hbm` bench's network (`ngspice -b model/example.sp`
from the project's root prints the peak). The 2 kV peak with each committed card (model;
`tests/test_model_cards.py` runs the deck with each card; the cards from `make model-cards`):
tt 2.056 V, ss_hot 2.388 V, ss_cold 2.094 V, ff_hot 2.108 V, ff_cold 1.825 V.

The model has the circuit's nodes a, trig, b, s, g and dis, and the following elements:
- R and Mcap's C-V;
- EKV currents for each transistor, which fade below threshold;
- RT and trig's C-V (CT), the slope detector (CS, RS, MS), RG and MGN;
- the BigFET's current, gate charge, gate-drain and drain-junction capacitance;
- the straps' resistance and g's route.

Every parameter is fitted at the corner by `model/fit.py`, from the block benches
`benches/model_*.sp` on the extracted leaves.

The model agrees with the transistors on the 2 kV peak within 0.11 to 0.57 % over the five corners
(row `model_agree`, signoff run). On two zaps 100 us apart, the model's second peak against the
transistors' (printed by the command bench `model`, signoff run): tt 2.057 / 2.051 V, ss_hot
2.387 / 2.378 V, ss_cold 2.537 / 2.618 V, ff_hot 2.107 / 2.100 V, ff_cold 1.872 / 1.911 V.

It has no snapback, no self-heating and no leakage from gate tunnelling. Use it for
system-level HBM and power-on studies, not for standby leakage.
