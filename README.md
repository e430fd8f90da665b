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
with the estimated wire loads of the nets between leaves, which no layout draws (g's route 0.2 pF,
budget 0.5 pF). On a zap's edge the rail climbs 1 to 2 V/ns: CS lifts s near the rail whatever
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

| row | limit | figure | view | corner | run |
|---|---|---|---|---|---|
| `main_tt` | BigFET peak drain current >= 1.2 A under 2 kV HBM | 1.292 A | extracted | tt | `signoff run`, bench hbm |
| `main` | the same at every corner | 1.292 A | extracted | ff_hot | `signoff run`, bench hbm |
| `hbm_peak` | peak rail <= 3.3 V under 2 kV HBM | 2.379 V | extracted | ss_hot | `signoff run`, bench hbm |
| `hbm_on` | on-time (g > 0.5 V) >= 500 ns | 915 ns | extracted | ff_hot | `signoff run`, bench hbm |
| `step_release` | g below 0.1 V within 10 us of a 0.5 V step at 1.32 V | 0 us (g never reaches 0.1 V) | extracted | all | `signoff run`, bench step |
| `leak_tt` | standby current <= 50 nA, tt, 1.2 V | 0.206 nA; 0.206 nA on the schematic | extracted; schematic | tt | `signoff run`; `signoff run signoff/lois_schematic.toml` |
| `leak_ff_hot` | standby current <= 20 uA, ff, 1.32 V, 125 C | 401 nA | extracted | ff_hot | `signoff run`, bench leak |
| `cap_v` | standby voltage across Mcap <= 50 mV | 0.091 mV | extracted | ff_hot | `signoff run`, bench leak |
| `por_peak` | BigFET current <= 100 uA, 10 us ramp to 1.32 V | 1.08 uA | extracted | ff_hot | `signoff run`, bench por |
| `por_peak_mc` | the same, 30 mismatch samples at tt, ss_cold, ff_hot | 1.11 uA | extracted | ff_hot | `signoff run`, bench por |
| `latch_off` | trig <= 0.3 V over the ramp and 10 us after, 30 samples at tt, ss_cold, ff_hot | 0.0033 V | extracted | ff_hot | `signoff run`, bench por |
| `model_agree` | model's HBM peak within 10 % of the transistors' | 0.53 % | model against extracted | ff_cold | `signoff run`, bench model |
| `por_1us` (stretch) | BigFET current <= 1 mA, 1 us ramp, tt | 10.1 uA | extracted | tt | `signoff run`, bench por1us |
| `model_3kv` (stretch) | model's 3 kV HBM peak <= 3.3 V, tt | 2.512 V | model | tt | `signoff run`, bench model |

The project's rows for the detector's rise-time discrimination and the rail's starting level
(`signoff/lois.toml`, the same run, worst corner):

| row | limit | figure | view | corner | run |
|---|---|---|---|---|---|
| `por_fast` | BigFET current on a 1 us ramp to 1.32 V <= 100 uA, every corner | 12.3 uA | extracted | ss_cold | `signoff run`, bench por1us |
| `por_fast_mc` | the same, 30 mismatch samples at ff_hot and ss_hot | 8.26 uA | extracted | ff_hot | `signoff run`, bench por1us |
| `hbm_twice` | two 2 kV zaps 100 us apart: the second's peak <= 3.3 V | 2.614 V (the rail at 0.85 V before it) | extracted | ss_cold | `signoff run`, bench hbm2 |
| `hbm_neg_rail` | -2 kV: the rail >= -3.3 V | -3.135 V | extracted | ss_hot | `signoff run`, bench hbmneg |
| `hbm_neg_mcap` | -2 kV: Mcap's a - b within 1.5 V | 0.498 V | extracted | ss_hot | `signoff run`, bench hbmneg |
| `step_nofire` | g <= 0.25 V through the powered step | 8.2 mV | extracted | ss_hot | `signoff run`, bench step |
| `hbm_margin` | the 2 kV peak <= 2.9 V, every corner | 2.379 V | extracted | ss_hot | `signoff run`, bench hbm |
| `por_g` | g <= 80 mV on the 10 us ramp at ff_hot | 0.053 V | extracted | ff_hot | `signoff run`, bench por |

Start-up: the feedback latch (INV_A, INV_FB and Mcap) is the only self-biased block, and LOIS has
no feedback amplifier, so no stability row applies. Its start-up is shown by `latch_off` and
`por_peak_mc` above: from 0 V on a 10 us ramp, 90 mismatch samples, the latch resolves off.

The extracted view against the schematic, bench hbm, no mismatch: 2.052 V against 2.053 V at tt
(`signoff sim signoff/lois.toml hbm --corner tt --samples 0`, with and without `--schematic`). The
merged extraction read 0.09 % above signoff's per-finger one at tt (2.0520 against 2.0502 V,
`doc/design-notes.md`, note 39).

The project's other rows (`signoff/lois.toml`, all on the extracted leaves, worst corner): HBM under
mismatch, 30 samples at each of the five corners (`hbm_mc`, 2.382 V); the rail after the clamp lets
go (`hbm_after`, 0.86 V at ss_cold, limit 1.32 V); one pulse (`hbm_pulses`); Mcap under the zap
(`mcap_esd`, 0.51 V); the turn-on budget on the rail (`turn_on_rail`, 2.373 V at ss_hot, budget
2.5 V); HBM with en_n open and with en_n driven by an inverter on the zapped rail (2.379 V, 915 ns);
the latch forced on, timing out (`latch_timeout`, 2.30 us); the armed clamp firing on a 5 ns
power-up (`pup_fires`, 40 mA) and en_n stopping it (`enpup_off`, 0.33 uA at ff_hot); en_n's current
when driven high (`en_high`, 9.0 uA at ss_hot); the model's spike and plateau (`model_spike`,
1.4 %; `model_plateau`, 0.5 %). Two budgets are out of reach after three recorded attempts each
on this circuit and stand in `signoff/pending` with their best figures: `hbm_hold` (0.917 us at
ff_hot) and `turn_on_track` (-1.03 V at ss_hot; best attempt -0.95 V).

Records beyond CI, all on the extracted leaves:
- `doc/por_sweep.md` (`make por-sweep`): the power-on ramp from 100 us down to 100 ns at every
  corner and on until each corner passes 100 uA. **Fastest safe rise time: 100 ns at every
  corner** (tt, ss_hot, ss_cold, ff_hot and ff_cold each pass 100 uA only at 50 ns); at 1 us the
  BigFET draws 12.3 uA at worst.
- `doc/hbm_pre.md` (`make hbm-pre`): 2 kV onto a rail left floating at 0.3, 0.6 and 0.95 V, or held
  at 1.2 V and at the corner's supply through 10 ohm. The arming level is 0.95 V or higher (every
  precharge tried stays under 3.3 V; 2.784 V worst, from 0.95 V at ss_hot); the zap on the rail
  powered at 1.2 V reaches 2.785 V at ss_hot.
- `doc/hbm_kv.md` (`make hbm-kv`): 0.5, 2, 3 and 4 kV at all five corners: 2.939 V worst at 3 kV,
  3.484 V at 4 kV at ss_hot, over 3.3 V.
- `doc/crossings.md` (corners outside the lock: no new miss), `doc/tstep.md` (time steps).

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
model's and the transistors' 2 kV zap: 0.08 to 0.53 % apart over the five corners, the spike
1.4 % and the plateau 0.5 % worst (model against the extracted leaves, the run of the results
table). It also runs two zaps 100 us apart on both: the second zap's peak on the model against
the transistors is printed at every corner (`hbm2_model_peak2_v`, `hbm2_transistor_peak2_v`).
`make records` sweeps HBM from 0.5 to 4 kV and power-on from 1 us to 1 ms on the model beside the
transistor points (`doc/records.md`, which names its runs: at 1 and 10 us the model reads 1.00 to
1.16 times the transistors' current). The datasheet is `doc/datasheet.md`.

## Layout

| cell | area (um2) | block row (its own configuration, extracted) |
|---|---|---|
| `lois_rc` | 2018.4 | Mcap's capacitance at 0 V (`signoff/lois_rc.toml`) |
| `lois_fci` | 1067.6 | INV_A's trip against the rail (`signoff/lois_fci.toml`) |
| `lois_drv` | 1484.7 | g's rise into the BigFET's gate (`signoff/lois_drv.toml`) |
| `lois_keep` | 417.1 | the keeper's pull-down current (`signoff/lois_keep.toml`) |
| `lois_bigfet` | 7417.0 | drain current at Vgs = Vds = 3 V (`signoff/lois_bigfet.toml`) |
| the four core leaves | 4987.8 | budget 6,000 um2 |
| the five leaves | 12404.8 | |

Areas are signoff's `area_um2` of each leaf (`signoff run signoff/lois_<cell>.toml`, every one
SIGNOFF PASS: zero DRC errors in the kit's KLayout deck, an LVS match, extraction and its row; the
run of the results table). RT, RS, RG, RF and RPD are rhigh (`scripts/extblock.py` adds the
EXTBlock and nSD that Magic leaves out); R stays rppd; CS, the 25 x 25 um MIM, lies over MS, CT
and RT in `lois_fci`. The ESD path's metal inside the BigFET is 0.0524 ohm (drain) and 0.0522 ohm
(source) at 125 C (budget 0.15 ohm together), and g's gate bus 0.4866 ohm, with an estimated route
from the driver of 1.1844 ohm (Metal2, 10 by 100 um): 1.671 ohm against the 2 ohm budget, all
printed by `layout/lois_bigfet.tcl` from its own geometry and put in series in the HBM decks.
Measured on the GDS by `scripts/layout_rules.py` (`make test`): LU.b, the farthest N+ from a
substrate tie, 5.67 um worst (in `lois_bigfet`; limit 20 um); the least space beside wide metal,
1.70 um on Metal3 to Metal5 (in `lois_bigfet`; limit 0.6 um), with no wide line on Metal1, Metal2
or TopMetal2 that has a neighbour within 20 um.

![BigFET](doc/plots/lois_bigfet.png)

![The four core leaves side by side (rc, fci, drv, keep), each as drawn; no top cell is drawn yet](doc/plots/lois_core.png)

The pictures are drawn by `scripts/layout_png.py` from `make layout`'s GDS.

## Use

Two commands, from the project's root:

```
make hbm     # the main job: 2 kV HBM at tt on the extracted leaves; prints the rail peak and the clamp current
make test    # netlists, layout, extraction, the project's tests, then `signoff run` on every configuration in signoff/
```

`make hbm` fails only where the bench can't run or a row of the specification is missed; a missed
row of the project's own (a budget in `signoff/pending`) is printed. Other targets: `make layout`
(the five GDS in `build/gds/`), `make extracted` (the merged netlists in `build/merged/`), `make
blocks` (Mcap's C-V, INV_A's trip, the BigFET's I-V at every corner, and `doc/plots/mcap_cv.png`,
`doc/plots/inva_trip.png`), `make model` (`build/model/lois_clamp.osdi`), `make records` (the
transistor points, then `make records-model`: `doc/records.md` and its two plots), `make hbm-kv`
(`doc/hbm_kv.md`), `make hbm-pre` (`doc/hbm_pre.md`), `make por-sweep`
(`doc/por_sweep.md`), `make plots-hbm` (`doc/plots/hbm_waves.png`), `make crossings`
(`doc/crossings.md`). CI runs `.ci/run`, which installs what it uses and calls `make test`.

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
the pending list, `scripts/` the Tcl steps of the Makefile and the project's measurement scripts,
`tests/` their tests, known-answer cases and the planted faults, `doc/` the datasheet, the design
notes, the review table (`design_review.rst`), the records and the plots.
