# LOIS: power-rail ESD clamp for the 1.2 V core rail, IHP SG13G2

LOIS holds a 2 kV human-body-model discharge into the 1.2 V core rail of an automotive chip to at
most 3.3 V, with a multi-finger sg13_hv NMOS BigFET, whether the rail is unpowered, left charged by
an earlier zap or powered. Its detector is a feedback-control inverter: the MOS capacitor sits
between two nodes that both settle to vdd in standby, so it holds no voltage and draws no gate
current. A slope detector beside it (a MIM capacitor from the rail into a small resistor) fires the
latch on a zap's edge from any starting level of the rail, and stays off on a power-up of 100 ns or
slower and on the specification's powered step.

## Block diagram

```
 vdd ──┬────────────────────────────────────────────────────────────┐
       │                                                            │ d
       R (rppd)    INV_A          INV_FB           DRV              │
       │         ┌───────┐      ┌────────┐     ┌───────┐            │
       a ────────┤ a→trig├─trig─┤ trig→b ├──b──┤  b→g  ├──g──── BigFET
       │         └───────┘  │   └────────┘  │  └───────┘  │       sg13_hv NMOS
      Mcap                  CT, RT          MS            MGN, RG  600 x 10 um
  (sg13_lv PMOS:            to vss          b → vss,      to vss    │
   gate b; S/D and                          gate sn                 │ s
   n-well on a)             KEEP, gated by en_n through a filter:   │
                            MK2 on trig, MK3 on sn, MK1 on g        │
 vss ───────────────────────────────────────────────────────────────┘

 slope detector:  vdd ── CS (MIM) ── sn ── RS (rhigh) ── vss;  sn drives MS's gate
```
(sn is the slope detector's node, named `s` in the netlists.)

| cell (xschem, `xschem/`; layout, `layout/`) | ports | job |
|---|---|---|
| `lois_rc` | vdd a b vss | R from vdd to a; Mcap between a and b |
| `lois_fci` | vdd a trig b s vss | INV_A and INV_FB, the feedback latch, skewed towards off; CT on trig slows the latch's release so that the hold ends once the rail has collapsed; RT holds trig down; the slope detector CS, RS and MS pulls b down on a zap's edge |
| `lois_drv` | vdd b g vss | the CMOS inverter (800 um PMOS) that drives the BigFET's gate; RG holds g down while every device is subthreshold; MGN holds g near vss on a negative zap |
| `lois_keep` | g trig s en_n vss | en_n (active low) through an RC filter to dis; dis gates the keepers on g, trig and s; an NMOS gated by g holds dis low while the clamp fires |
| `lois_bigfet` | d g s | the 6000 um BigFET: twelve devices of 50 fingers in six rows, ptap rows between them and a ptap ring |

`spice/lois_clamp.spice` (hand-written) puts them together: `lois_trigger vdd g en_n vss`,
`lois_bigfet_esd d g s` (the BigFET with its straps' resistance) and `lois_clamp vdd vss en_n`,
with the wire loads of the nets between leaves as the drawn top cell's extraction gives them
(g 13.7 fF, budget 0.5 pF), and g's route and the ESD path's metal in series as the layout scripts
print them. The drawn macro is `lois_clamp` in `layout/lois_clamp.tcl` (see Layout and Views);
`spice/lois_clamp_drawn.spice` is its five leaves alone, the view that LVS matches. On a zap's edge the rail climbs 1 to 2 V/ns: CS lifts s near the rail whatever
level the rail starts from, MS pulls b low, g follows the rail and the BigFET conducts; a, dragged
down with b through Mcap, lifts trig, and INV_FB then holds b low: the latch is set. R charges a
through Mcap until INV_A trips, and the latch lets go about a microsecond later, after the zap's
charge is spent. On a power-up of 100 ns or slower, and on the specification's powered step
(0.05 V/ns), s stays a few hundred millivolts or less; INV_FB holds b at vdd, b carries no
capacitor of its own and follows the rail, and Mcap drags a along, so the latch stays off.
en_n is held low, tied or left open for an armed clamp; driven high from a source not fed by vdd,
at least 1 us before vdd rises, it keeps the clamp off through a fast power-up (the keeper holds
g, trig and s low).

LOIS has no logic, so it has no logic bench, reset test or OpenROAD flow.

## Results

Every locked row of the specification, from `signoff run signoff/lois.toml` as `make test` runs
it, on the extracted layout of all five leaves (Magic's capacitance extraction, fingers merged by
`make extracted`, the ESD path's strap resistance and g's route in series in the HBM decks), unless
the view says otherwise. The run: `make test` inside the fresh-clone `.ci/run` of the commit that
carries this text (8 cores, an empty HOME); the worst corner is named.

The 2 kV figures are with 100 pF of core load on the rail. A rail with tens of nF of decoupling
rises too slowly under a zap for the slope detector. With 30 nF the clamp does not fire at ss_hot
or ss_cold, and the zap's charge alone takes the rail above 3.3 V (extracted leaves, bench hbm's
network with the core load changed, run by hand: no committed bench).

| row | limit | figure | view | corner | run |
|---|---|---|---|---|---|
| `main_tt` | BigFET peak drain current >= 1.2 A under 2 kV HBM | 1.292 A | extracted | tt | `signoff run`, bench hbm |
| `main` | the same at every corner | 1.292 A | extracted | ff_cold | `signoff run`, bench hbm |
| `hbm_peak` | peak rail <= 3.3 V under 2 kV HBM | 2.378 V | extracted | ss_hot | `signoff run`, bench hbm |
| `hbm_on` | on-time (g > 0.5 V) >= 500 ns | 915 ns | extracted | ff_hot | `signoff run`, bench hbm |
| `step_release` | g below 0.1 V within 10 us of a 0.5 V step at 1.32 V | 0 us (g never reaches 0.1 V) | extracted | all | `signoff run`, bench step |
| `leak_tt` | standby current <= 50 nA, tt, 1.2 V | 0.206 nA; 0.206 nA on the schematic | extracted; schematic | tt | `signoff run`; `signoff run signoff/lois_schematic.toml` |
| `leak_ff_hot` | standby current <= 20 uA, ff, 1.32 V, 125 C | 401 nA | extracted | ff_hot | `signoff run`, bench leak |
| `cap_v` | standby voltage across Mcap <= 50 mV | 0.091 mV | extracted | ff_hot | `signoff run`, bench leak |
| `por_peak` | BigFET current <= 100 uA, 10 us ramp to 1.32 V | 1.08 uA | extracted | ff_hot | `signoff run`, bench por |
| `por_peak_mc` | the same, 30 mismatch samples at tt, ss_cold, ff_hot | 1.11 uA | extracted | ff_hot | `signoff run`, bench por |
| `latch_off` | trig <= 0.3 V over the ramp and 10 us after, 30 samples at tt, ss_cold, ff_hot | 0.0033 V | extracted | ff_hot | `signoff run`, bench por |
| `model_agree` | model's HBM peak within 10 % of the transistors' | 0.57 % | model against extracted | ff_cold | `signoff run`, bench model |
| `por_1us` (stretch) | BigFET current <= 1 mA, 1 us ramp, tt | 10.2 uA | extracted | tt | `signoff run`, bench por1us |
| `model_3kv` (stretch) | model's 3 kV HBM peak <= 3.3 V, tt | 2.508 V | model | tt | `signoff run`, bench model |

The project's rows for the detector's rise-time discrimination and the rail's starting level
(`signoff/lois.toml`, the same run, worst corner):

| row | limit | figure | view | corner | run |
|---|---|---|---|---|---|
| `por_fast` | BigFET current on a 1 us ramp to 1.32 V <= 100 uA, every corner | 12.4 uA | extracted | ss_cold | `signoff run`, bench por1us |
| `por_fast_mc` | the same, 30 mismatch samples at ff_hot and ss_hot | 8.30 uA | extracted | ff_hot | `signoff run`, bench por1us |
| `hbm_twice` | two 2 kV zaps 100 us apart: the second's peak <= 3.3 V | 2.618 V (the rail at 0.86 V before it) | extracted | ss_cold | `signoff run`, bench hbm2 |
| `hbm_neg_rail` | -2 kV: the rail >= -3.3 V | -3.134 V | extracted | ss_hot | `signoff run`, bench hbmneg |
| `hbm_neg_mcap` | -2 kV: Mcap's a - b within 1.5 V | 0.498 V | extracted | ss_hot | `signoff run`, bench hbmneg |
| `step_nofire` | g <= 0.25 V through the powered step | 8.2 mV | extracted | ss_hot | `signoff run`, bench step |
| `hbm_margin` | the 2 kV peak <= 2.9 V, every corner | 2.378 V | extracted | ss_hot | `signoff run`, bench hbm |
| `por_g` | g <= 80 mV on the 10 us ramp at ff_hot | 0.053 V | extracted | ff_hot | `signoff run`, bench por |

On the 1 us ramp, por1us also prints b's share of the rail (MPD's gate against its source) at g's
peak: 0.80 at ff_hot to 0.85 at ss_cold, extracted (`signoff sim signoff/lois.toml por1us
--samples 0`, no mismatch; no row holds it). It is what keeps the driver off there: a capacitance
on b that lowers it lets the ramp fire the BigFET (review row R41, design note 56).

The project's rows for the powered rail (`signoff/lois.toml`, the same run, worst corner; the
supply at 1.32 V, the top of its range, at every corner's process and temperature, R37):

| row | limit | figure | view | corner | run |
|---|---|---|---|---|---|
| `hbm_powered` | 2 kV onto the rail fed at 1.32 V through 10 ohm from a source that cannot sink: peak <= 3.3 V | 3.148 V | extracted | ss_hot | `signoff run`, bench hbmpwr |
| `hbm_powered_pulses` | the same zap: one conduction interval | 1 | extracted | every corner | `signoff run`, bench hbmpwr |
| `hbm_powered_after` | the same zap: BigFET < 100 uA 10 us after | 0.33 uA | extracted | ff_hot | `signoff run`, bench hbmpwr |
| `glitch_sag` | +1.0 V supply glitch (1 ns edges, 100 ns) through 10 ohm: the rail >= 1.08 V from its start to 10 us after its end | **0.750 V, unmet** (1.320 V at tt, ss_hot, ss_cold) | extracted | ff_hot | `signoff run`, bench glitch |
| `glitch_sag_tall` | the same at +1.5 V | **0.743 V, unmet** at every corner | extracted | ff_hot | `signoff run`, bench glitch |
| `glitch_after` | BigFET <= 100 uA 1 us after a +1.0 or +1.5 V glitch | **54 mA, unmet** (0.02 uA at most elsewhere) | extracted | ff_hot | `signoff run`, bench glitch |

**The clamp does not yet meet its glitch rows.** Its latch cannot tell a glitch from a zap on a
powered rail: a glitch of 0.9 V (ff_hot) to 1.2 V (ss_cold) fires the slope detector, and the
latch then holds the BigFET on to the RC time-out, 0.6 to 2.3 us, while the 10 ohm feed holds the
rail at 0.74 to 0.88 V. Glitches of 0.8 V or less (1 ns edges) fire at no corner (`make
glitch-sweep`, `doc/glitch_sweep.md`, extracted, on this commit's circuit). Six recorded attempts
at a hold that ends with the event (`doc/attempts/glitch_N.*`, design note 50) met the glitch rows
only where they broke the powered zap, so the three rows stand in `signoff/pending` with these
figures and the circuit is the one whose other rows are met. The model bench prints the model's
glitch sag and powered-zap peak beside the transistors' (design note 49).

Start-up: the feedback latch (INV_A, INV_FB and Mcap) is the only self-biased block, and LOIS has
no feedback amplifier, so no stability row applies. Its start-up is shown by `latch_off` and
`por_peak_mc` above: from 0 V on a 10 us ramp, 90 mismatch samples, the latch resolves off.

The extracted view against the schematic, bench hbm, no mismatch: 2.0508 V against 2.0504 V at tt
(`signoff sim signoff/lois.toml hbm --corner tt --samples 0`, with and without `--schematic`). The
merged extraction read 0.09 % above signoff's per-finger one at tt before the top cell was drawn
(2.0520 against 2.0502 V, `doc/design-notes.md`, note 39).

The drawn macro's own rows (`signoff/lois_clamp.toml`, the same run):

| row | limit | figure | view | corner | run |
|---|---|---|---|---|---|
| `hbm_top` | peak rail <= 3.3 V under 2 kV HBM, the whole macro | 2.113 V | extracted top cell (flat), ESD path's metal at the pins, g's route left out | tt | `signoff run signoff/lois_clamp.toml`, bench hbm_top |
| `hbm_top_margin` | the same <= 2.9 V | 2.113 V | the same | tt | the same |
| `macro_area` | <= 14,000 um2 | 13,989 um2 | layout | | the same (lois_clamp.area_um2) |

The drawn macro (`signoff run signoff/lois_clamp.toml`, SIGNOFF PASS in the same run): the 2 kV
peak at tt on the top cell's flat extraction (every leaf one device a finger, the wires between
them extracted, the ESD path's metal at its pins) is 2.113 V against 3.3 V and the 2.9 V margin
(rows `hbm_top`, `hbm_top_margin`), and its area 13,989 um2 against 14,000 (`macro_area`). The
flat netlist cannot take g's route in series, so that row leaves it out, and its straps at the
pins put the trigger behind the drain strap (68 mV lower on g's supply than in the layout, design
note 45): it reads 3 % above `hbm`. The estimated clamp set up the same way (`hbm_top_est`) reads
2.1151 V against the extracted macro's 2.1132 V, 0.09 % apart (`make top-agree`,
`doc/top_agree.md`, extracted against estimated).

The project's other rows (`signoff/lois.toml`, all on the extracted leaves, worst corner): HBM under
mismatch, 30 samples at each of the five corners (`hbm_mc`, 2.381 V); the rail after the clamp lets
go (`hbm_after`, 0.87 V at ss_cold, limit 1.32 V); one pulse (`hbm_pulses`); Mcap under the zap
(`mcap_esd`, 0.51 V); the turn-on budget on the rail (`turn_on_rail`, 2.372 V at ss_hot, budget
2.5 V); HBM with en_n open and with en_n driven by the hbminv inverter (a 2 um sg13_hv PMOS) on the
zapped rail (2.378 V, 915 ns);
the latch forced on, timing out (`latch_timeout`, 2.30 us); the armed clamp firing on a 5 ns
power-up (`pup_fires`, 40 mA) and en_n stopping it (`enpup_off`, 0.33 uA at ff_hot); en_n's current
when driven high (`en_high`, 9.0 uA at ss_hot); the model's spike and plateau (`model_spike`,
1.6 %; `model_plateau`, 0.57 %). Two budgets are out of reach after three recorded attempts each
on this circuit and stand in `signoff/pending` with their best figures: `hbm_hold` (0.917 us at
ff_hot) and `turn_on_track` (-1.02 V at ss_hot; best attempt -0.95 V); so do the three glitch
rows above, after nine (six on a hold that ends with the event, design note 50; three on route 7,
a capacitance on the driver's input that makes MPD a knee, design notes 53 to 56).

Records beyond CI, all on the extracted leaves, rerun by `make records` on this commit's circuit
(the leaves and the top cell's wire loads and g route as drawn):
- `doc/por_sweep.md` (`make por-sweep`): the power-on ramp from 100 us down to 100 ns at every
  corner and on until each corner passes 100 uA. **Fastest safe rise time: 100 ns at every
  corner** (tt, ss_hot, ss_cold, ff_hot and ff_cold each pass 100 uA only at 50 ns); at 1 us the
  BigFET draws 12.4 uA at worst (ss_cold).
- `doc/hbm_pre.md` (`make hbm-pre`): 2 kV onto a rail left floating at 0.3, 0.6 and 0.95 V, or held
  at 1.2 V and at the corner's supply through 10 ohm (a source that sinks). The arming level is
  0.95 V or higher (every precharge tried stays under 3.3 V; 2.777 V worst, from 0.95 V at
  ss_hot); the zap on the rail held at 1.2 V reaches 2.781 V at ss_hot. The powered zap from a
  source that cannot sink is the row `hbm_powered` above.
- `doc/hbm_kv.md` (`make hbm-kv`): 0.5, 2, 3 and 4 kV at all five corners: 2.938 V worst at 3 kV,
  3.482 V at 4 kV at ss_hot, over 3.3 V.
- `doc/glitch_sweep.md` (`make glitch-sweep`): the supply glitch from 0.5 to 2.0 V at every corner;
  the smallest that sags the rail under 1.08 V is 0.9 V at ff_hot, 1.0 V at ff_cold, 1.1 V at tt
  and ss_hot and 1.2 V at ss_cold (`doc/plots/glitch_sweep.png`).
- `doc/crossings.md` (`make crossings`, on commit 065ff70's circuit, the circuit of this text):
  the four corners outside the lock, 32 runs; 9 rows missed, none new (turn_on_track and hbm_hold,
  pending at the locked corners too; leak_tt and por_g, rows the configuration holds at one corner
  only). Against the record of commit 1010e21 (before the top cell's wire loads) the same rows miss;
  the 2 kV peak moves by 1 mV at most, the on-time at x_ss_cold_1v32 from 1805 to 1753 ns, and por_g
  at x_ss_cold_rwcs from 0.0826 to 0.0835 V (its limit of 0.08 V is held at ff_hot only).
- `doc/tstep.md` (`scripts/tstep_compare.sh`, on commit 69fc7a8's circuit, the same): every deck's
  own step moves its figures by under 1 % against a tenfold finer one at tt, except leak (vcap,
  microvolts against 50 mV: 2.65 %), enpup (its current after the power-up, a fraction of a nA:
  50 %) and glitch, now in the list with hbmpwr (at +1.5 V, the BigFET's leakage 1 us after the
  glitch, 0.19 nA: 1.66 %; the rail's lowest value 0.00 %, the hold 0.08 %), as in the record of
  commit 1010e21; step's 100n, which no deck uses, now moves 0.99 % (1.23 % then). Neither is part
  of `make records`.
- `doc/tlp.md` (`make tlp`, on this commit's clamp): the TLP curve at every corner, on-resistance
  0.64 to 0.88 ohm, the rail at 1.33 A 2.403 V at worst (ss_hot); MOS channel only.
- `doc/top_agree.md` (`make top-agree`): the drawn macro against the estimated clamp, 0.09 %.
- `doc/kit_glitch.md` (`make kit-glitch`): the kit's RC clamp `sg13g2_IOPadVdd` (its schematic
  netlist, not LOIS) on the same glitch at every corner at +1.0 and +1.5 V. Where its runs finished
  (ss_cold, ff_cold; ff_hot at +1.0 V) its BigFET never reaches 1 mA (0.28 to 0.43 mA peak) and
  the rail stays at 1.319 V; tt and ss_hot at both heights and ff_hot at +1.5 V did not finish
  within 10,000 time points a run (a count in the deck; design note 58). Not part of `make records`.

![2 kV HBM: rail and BigFET gate at tt and ss_hot, the first 20 ns and the whole run](doc/plots/hbm_waves.png)

The waveforms are from transistors with the leaves extracted: `signoff sim signoff/lois.toml hbm
--corner tt,ss_hot --samples 0`, drawn by `scripts/plot_hbm.py` (`make plots-hbm`).

## Model

`model/lois_clamp.va` is the clamp for system simulation: ports `vdd vss en_n`, continuous time,
no events, compiled by OpenVAF (`make model`). It keeps the circuit's nodes (a, trig, b, s, g,
dis): R and Mcap's C-V, EKV currents for every transistor that fade below threshold, RT and trig's
C-V with CT, the slope detector (CS, RS, MS), RG and MGN, the BigFET's current, gate charge and
capacitances, and the straps and g's route. The command bench `model` of `signoff/lois.toml`
(`model/run.py`) runs the block benches `benches/model_*.sp` on the extracted leaves at the
corner, fits every parameter (`model/fit.py`, tested in `tests/test_model_fit.py`), and runs the
model's and the transistors' 2 kV zap: 0.11 to 0.57 % apart over the five corners, the spike
1.6 % and the plateau 0.57 % worst (model against the extracted leaves, the run of the results
table). It also runs two zaps 100 us apart on both: the second zap's peak on the model against
the transistors is printed at every corner (`hbm2_model_peak2_v`, `hbm2_transistor_peak2_v`).
On the powered rail it runs the supply glitch at 1.0 and 1.5 V and the 2 kV zap from a source
that cannot sink on both, and prints the model's rail and peak beside the transistors'
(`glitch_model_sag_v` and `glitch_transistor_sag_v`, `glitch_tall_*`, `hbmpwr_model_peak_v` and
`hbmpwr_transistor_peak_v`): the powered zap within 1.5 % at every corner, the glitch within 23 mV
where both fire or both stay off, but at ff_cold the +1.0 V glitch falls on the model's threshold,
which fires without latching there (0.575 V against the transistors' 0.770 V; design note 49).
No row holds them.
`make records` sweeps HBM from 0.5 to 4 kV and power-on from 1 us to 1 ms on the model beside the
transistor points (`doc/records.md`, which names its runs, rerun on this commit's circuit: at 1
and 10 us the model reads 1.00 to 1.16 times the transistors' current, and the HBM points lie
within -2.7 to +1.0 % of them). Its fitted cards for the five corners are committed in
`model/cards/` (generated by the model bench, 6 significant digits; a `[[rebuilt]]` entry in
`signoff/lois.toml` holds them to the fit, so a leaf change that moves the fit fails until `make model-cards` renews them and they are copied
there). Every fit runs to its optimum and the bench pins its arithmetic, so the cards rebuild
byte for byte whatever BLAS kernel, CPU features or threads the caller's host offers
(`tests/test_card_generator.py`, design note 52). `model/example.sp` runs a 2 kV zap on one card with no fit (`tests/test_model_cards.py`
runs it with each card). The datasheet is `doc/datasheet.md`.

## Layout

| cell | area (um2) | block row (its own configuration, extracted) |
|---|---|---|
| `lois_rc` | 2018.4 | Mcap's capacitance at 0 V (`signoff/lois_rc.toml`) |
| `lois_fci` | 1067.6 | INV_A's trip against the rail (`signoff/lois_fci.toml`) |
| `lois_drv` | 1484.7 | g's rise into the BigFET's gate (`signoff/lois_drv.toml`) |
| `lois_keep` | 417.1 | the keeper's pull-down current (`signoff/lois_keep.toml`) |
| `lois_bigfet` | 7417.0 | drain current at Vgs = Vds = 3 V (`signoff/lois_bigfet.toml`) |
| the four core leaves | 4987.8 | budget 6,000 um2 |
| **`lois_clamp`, the macro** | **13989** (103.7 x 134.9 um) | the 2 kV peak at tt on the extracted top cell, and its area (`signoff/lois_clamp.toml`); budget 14,000 um2 |

Areas are signoff's `area_um2` of each cell (`signoff run signoff/lois_<cell>.toml`, every one
SIGNOFF PASS: zero DRC errors in the kit's KLayout deck, an LVS match, extraction and its rows; the
run of the results table). RT, RS, RG, RF and RPD are rhigh (`scripts/extblock.py` adds the
EXTBlock and nSD that Magic leaves out); R stays rppd; CS, the 25 x 25 um MIM, lies over MS, CT
and RT in `lois_fci`.

**The macro** (`layout/lois_clamp.tcl`, placed by coordinates; `make layout` builds it with the
leaves and writes its LEF). The BigFET lies at the bottom; the driver, mirrored, over it, so that
its g trunk stands on the BigFET's gate column; above them `lois_fci` with the keeper over it and
`lois_rc`, turned a quarter, beside them. vdd and vss are TopMetal2 over the BigFET's drain and
source spines (the pins, 7.9 x 71.5 um each, where a power grid or pad ring lands), continued up
the macro's edges as the core's supply straps with via stacks into each leaf; a runs on Metal3, b
on Metal5, trig, s and g's branch to the keeper on Metal4, en_n on Metal2 to its pin at the left
edge. LVS matches the top cell against its five leaves alone (`spice/lois_clamp_drawn.spice`).
From its own geometry the script prints (125 C, `make layout`):
- the ESD path's metal: none of the top's in series (the pins lie on the spines), so the BigFET's
  0.0524 ohm (drain) and 0.0522 ohm (source): 0.1046 ohm against 0.15 ohm;
- g's route and gate bus: the driver's trunk 0.293, the bridge 0.044, the gate column fed at its
  top 0.307 and the rest of the BigFET's bus 0.410 ohm: 1.054 ohm against 2 ohm (R34);
- the driver's vdd feed from the pin: 0.56 ohm.
The HBM decks put the ESD path's metal and g's route in series (`spice/lois_clamp.spice`). The
wire loads between leaves in `spice/lois_clamp.spice` are what the top cell's extraction adds over
the leaves' own (`scripts/wire_loads.py`): a 4.7, trig 5.5, b 10.8, s 5.6 and g 13.7 fF.

Measured on the GDS by `scripts/layout_rules.py` (`make test`, every leaf and the macro): LU.b, the
farthest N+ from a substrate tie, 5.67 um worst (in `lois_bigfet`; limit 20 um); the least space
beside wide metal, 1.005 um on Metal5 (the b riser beside fci's MIM plate, in `lois_clamp`) and
1.70 um on Metal3 and Metal4 (limit 0.6 um), with no wide line on Metal1, Metal2 or TopMetal2 that
has a neighbour within 20 um.

![The macro lois_clamp: the BigFET below, the driver over it, fci and the keeper (left) and rc (right) above; vdd and vss straps up the edges](doc/plots/lois_clamp.png)

![BigFET](doc/plots/lois_bigfet.png)

![The four core leaves side by side (rc, fci, drv, keep), each as drawn](doc/plots/lois_core.png)

The pictures are drawn by `scripts/layout_png.py` from `make layout`'s GDS.

## Views

What a user of the IP takes away:

| view | file | made by |
|---|---|---|
| layout | `build/gds/lois_clamp.gds` (built, not committed) | `make layout` (`layout/lois_clamp.tcl` and the leaves' scripts) |
| LEF abstract | `lef/lois_clamp.lef` (generated, committed; `[[rebuilt]]` in `signoff/lois_clamp.toml`) | `make layout` writes `build/lef/lois_clamp.lef` (Magic's `lef write -toplayer -hide`) |
| schematic symbol | `xschem/lois_clamp.sym` (pins vdd, vss, en_n) | hand-drawn; netlists to `lois_clamp` and includes `spice/lois_clamp.spice` |
| netlist | `spice/lois_clamp.spice` and the leaves (`make netlists`, or extracted: `make extracted`) | hand-written above the xschem leaves |
| model | `model/lois_clamp.va` and `model/cards/lois_clamp_<corner>.mod` | `make model`; cards by the model bench (`make model-cards`) |
| TLP curve | `doc/tlp.md`, `doc/plots/tlp.png` | `make tlp` |
| datasheet | `doc/datasheet.md` | |

The LEF's pins: `vdd` (POWER) on TopMetal2, 0 to 7.9 by 0.27 to 71.81 um; `vss` (GROUND) on
TopMetal2, 95.0 to 102.9 by the same; `en_n` (INPUT) on Metal2, 0 to 16.19 by 115.0 to 115.9 um at
the left edge. Everything else is OBS (`-hide`), the straps over the core too: the ESD current is
meant to land on the pins over the BigFET.

![xschem symbol of lois_clamp](doc/plots/lois_clamp_sym.png)

**Using the clamp in a schematic.** `xschem/lois_clamp.sym` (drawn above by `scripts/sym_png.py`
from the `.sym`) places the whole clamp: vdd at the top, vss at the bottom, en_n on the left
(active low: tie it to vss, directly or through a resistor, or leave it open to arm the clamp). Put
the IP's `xschem/` folder on xschem's library path (for instance `export
XSCHEM_USER_LIBRARY_PATH=/path/to/lois/xschem`; the kit's xschemrc appends it). If xschem cannot
find the symbol it writes `IS MISSING` into the netlist and still exits 0. The symbol netlists as
one instance, `x1 <vdd> <vss> <en_n> lois_clamp`, and brings in `spice/lois_clamp.spice` itself, so
do not include that file again. The testbench then needs the kit's corner libraries, the kit's OSDI
models, and the five leaves (`build/merged/` from `make extracted`, or `build/` from `make
netlists`). `tests/cases/lois_clamp_user.sch` is a worked example: the 2 kV HBM network of the
`hbm` bench drawn with xschem's stock devices, netlisted by xschem and simulated at tt on the
extracted leaves by `tests/test_symbol.py` (part of `make test`), within 5 % of the `hbm` bench's
tt peak.

## Use

Two commands, from the project's root:

```
make hbm     # the main job: 2 kV HBM at tt on the extracted leaves; prints the rail peak and the clamp current
make test    # netlists, layout, extraction, the project's tests, then `signoff run` on every configuration in signoff/
```

`make hbm` fails only where the bench can't run or a row of the specification is missed; a missed
row of the project's own (a budget in `signoff/pending`) is printed. Other targets: `make layout`
(the five leaves' GDS and the macro's in `build/gds/`, its LEF in `build/lef/`), `make extracted`
(the leaves' merged netlists in `build/merged/`, the macro's flat one in `build/extracted/`), `make
model-cards` (the model bench at every corner, writing `build/model/cards/`; `make test` makes them
first, since signoff's rebuilt check reads them before the benches run), `make top-agree` (the
macro against the estimated clamp, `doc/top_agree.md`), `make tlp` (`doc/tlp.md`), `make
blocks` (Mcap's C-V, INV_A's trip, the BigFET's I-V at every corner, and `doc/plots/mcap_cv.png`,
`doc/plots/inva_trip.png`), `make model` (`build/model/lois_clamp.osdi`), `make records` (the
transistor points, then `make records-model`: `doc/records.md` and its two plots), `make hbm-kv`
(`doc/hbm_kv.md`), `make hbm-pre` (`doc/hbm_pre.md`), `make por-sweep`
(`doc/por_sweep.md`), `make glitch-sweep` (`doc/glitch_sweep.md`, `doc/plots/glitch_sweep.png`;
GLITCH=landed, the product's circuit, by default), `make plots-hbm` (`doc/plots/hbm_waves.png`), `make crossings`
(`doc/crossings.md`), `make kit-glitch` (the kit's RC clamp on the glitch, `doc/kit_glitch.md`). CI runs `.ci/run`, which installs what it uses and calls `make test`.

## Tools the project needs

ngspice 45, xschem, Magic, OpenVAF, Tcl, Python 3 with pytest, the klayout module, matplotlib,
numpy and scipy, the IHP
SG13G2 kit in `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine: it runs
the benches at the locked corners and with mismatch, checks the drawn leaves (DRC, LVS,
extraction), and judges every figure against the specification. Only SIGNOFF PASS, the last line
of `signoff run`, is signed off; SIGNOFF OPEN means that all that failed stands in
`signoff/pending`.

## Layout of the repository

`xschem/` leaf cells, `layout/` their Magic scripts, `spice/` the levels above, `benches/` ngspice
decks and `waves.py` (the waveform measures), `model/` the Verilog-A model, its fit and its
command bench, `signoff/` the configurations, the locked limits and
the pending list, `scripts/` the Tcl steps of the Makefile (the records' tables through one
writer, `record_tables.tcl`) and the project's measurement scripts, `scripts/attempts.sh` and
`doc/attempts/` the recorded attempts at rows out of reach,
`tests/` their tests, known-answer cases and the planted faults, `doc/` the datasheet, the design
notes, the review table (`design_review.rst`), the records and the plots.
