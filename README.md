# LOIS: power-rail ESD clamp for the 1.2 V core rail, IHP SG13G2

LOIS holds a 2 kV human-body-model discharge into the unpowered 1.2 V core rail of an automotive
chip to at most 3.3 V, with a multi-finger sg13_hv NMOS BigFET. Its detector is a feedback-control
inverter: the MOS capacitor sits between two nodes that both settle to vdd in standby, so it holds
no voltage and draws no gate current.

## Block diagram

```
 vdd ──┬──────────────────┬───────────────────┬──────────────┬──────────────┐
       R (rppd, 412 k)    │                   │              │              │ d
       │          ┌── INV_A ──┐       ┌── INV_FB ──┐     ┌── DRV ──┐        │
       a ─────────┤  a → trig ├─ trig ┤  trig → b  ├─ b ─┤  b → g  ├─ g ── BigFET
       │          └───────────┘   │   └────────────┘  │  └─────────┘   │    │ sg13_hv NMOS,
      Mcap: sg13_lv PMOS, gate on b, source, drain and n-well on a     │    │ 600 x 10 um
                                  └── KEEP: trig → vss, g → vss ───────┘    │
                                      gated by en_n through a filter        │ s
 vss ───────────────────────────────────────────────────────────────────────┘
```

| cell (xschem, `xschem/`) | ports | job |
|---|---|---|
| `lois_rc` | vdd a b vss | R from vdd to a; Mcap between a and b |
| `lois_fci` | vdd a trig b vss | INV_A and INV_FB: the feedback latch, skewed towards off; b made heavy by a MOS capacitor |
| `lois_drv` | vdd b g vss | the CMOS inverter that drives the BigFET's gate |
| `lois_keep` | g trig en_n vss | en_n (active low) through an RC filter to dis; dis gates the keepers; an NMOS gated by g holds dis low while the clamp fires |
| `lois_bigfet` | d g s | the 6000 um BigFET |

`spice/lois_clamp.spice` (hand-written) puts them together: `lois_trigger vdd g en_n vss` and
`lois_clamp vdd vss en_n`. On an unpowered rail a fast edge lifts trig while a and b are held low,
b goes low, g follows the rail and the BigFET conducts; R then charges a through Mcap until INV_A
trips and the latch lets go. On a powered rail INV_FB holds b at vdd and Mcap drags a along: the
detector is blind by design, so LOIS protects an unpowered rail and does not fire on powered
transients. en_n is held low, tied or left open for an armed clamp; driven high from a source not
fed by vdd, at least 1 us before vdd rises, it keeps the clamp off through a fast power-up.

## Results

Every locked row of the specification. All figures are from the schematic (the xschem netlists
with estimated wire loads), from `signoff run signoff/lois.toml` as `make test` runs it; the worst
corner is named. Nothing is drawn yet, so no figure comes from an extracted layout.

| row | limit | figure | view | corner | run |
|---|---|---|---|---|---|
| `main_tt` | BigFET peak drain current >= 1.2 A under 2 kV HBM | 1.298 A | schematic | tt | `signoff run`, bench hbm |
| `main` | the same at every corner | 1.298 A | schematic | ff_hot (worst) | `signoff run`, bench hbm |
| `hbm_peak` | peak rail <= 3.3 V under 2 kV HBM, on the extracted layout | 2.519 V; the extracted view waits for the layout (pending: `layout`) | schematic | ss_cold | `signoff run`, bench hbm |
| `hbm_on` | on-time (g > 0.5 V) >= 500 ns | 917 ns | schematic | ff_hot | `signoff run`, bench hbm |
| `step_release` | g below 0.1 V within 10 us of a 0.5 V step at 1.32 V | 0 us (never reaches 0.1 V) | schematic | all | `signoff run`, bench step |
| `leak_tt` | standby current <= 50 nA, tt, 1.2 V | 0.18 nA; the extracted view waits for the layout (pending: `layout`) | schematic | tt | `signoff run`, bench leak |
| `leak_ff_hot` | standby current <= 20 uA, ff, 1.32 V, 125 C | 359 nA | schematic | ff_hot | `signoff run`, bench leak |
| `cap_v` | standby voltage across Mcap <= 50 mV | 0.0018 mV | schematic | ff_hot | `signoff run`, bench leak |
| `por_peak` | BigFET current <= 100 uA, 10 us ramp to 1.32 V | 2.22 uA | schematic | ss_cold | `signoff run`, bench por |
| `por_peak_mc` | the same, 30 mismatch samples at tt, ss_cold, ff_hot | 2.26 uA; **pending**: `signoff run` refuses the fixed ramp for this locked row | schematic | ss_cold | `signoff sim signoff/lois.toml por --corner C` |
| `latch_off` | trig <= 0.3 V over the ramp and 10 us after, 30 samples at tt, ss_cold, ff_hot | 0.0032 V; **pending** as por_peak_mc | schematic | ff_hot | `signoff sim signoff/lois.toml por --corner C` |
| `model_agree` | model's HBM peak within 10% of the transistors' | **pending**: no model yet | — | — | — |
| `por_1us` (stretch) | BigFET current <= 1 mA, 1 us ramp, tt | 13.4 uA | schematic | tt | `signoff run`, bench por1us |
| `model_3kv` (stretch) | model's 3 kV HBM peak <= 3.3 V | not built | — | — | — |

The project's own rows (`signoff/lois.toml`) add HBM under mismatch at every corner (`hbm_mc`:
worst rail peak 2.532 V over 30 samples at each of the five corners),
the hold, one pulse, Mcap's voltage under the zap, the architecture's turn-on and power-on budgets
(`turn_on_rail`, `turn_on_track`, `por_g`: all three missed and pending), HBM with en_n open and with en_n driven by an
inverter on the zapped rail, the latch forced on timing out, and en_n through a fast power-up.
What is unmet or not built stands in `signoff/pending`, which CI prints; `docs/review.md` gives the
run that closes each finding of the design review, and `docs/design-notes.md` the failures met on
the way.

## Use

Two commands, from the project's root:

```
make hbm     # the main job: 2 kV HBM at tt on the schematic; prints the rail peak and the clamp current
make test    # netlists, the project's tests, then `signoff run` on every configuration in signoff/
```

`make blocks` runs the block benches (Mcap's C-V, INV_A's trip, the BigFET's I-V) at every corner
and redraws `docs/plots/mcap_cv.png` and `docs/plots/inva_trip.png`. CI runs `.ci/run`, which
installs what it uses and calls `make test`.

## Tools the project needs

ngspice 45, xschem, Tcl, Python 3 with pytest (matplotlib for `make blocks`), the IHP SG13G2 kit
in `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine: it runs the benches
at the locked corners and with mismatch and judges every figure against the specification. Only
SIGNOFF PASS, the last line of `signoff run`, is signed off; SIGNOFF OPEN means that all that
failed stands in `signoff/pending`.

## Layout of the repository

`xschem/` leaf cells, `spice/` the levels above, `benches/` ngspice decks and `waves.py` (the
waveform measures), `signoff/` the configuration, the locked limits and the pending list,
`scripts/` the Tcl steps of the Makefile, `tests/` the measure's tests, known-answer cases and the
planted fault, `docs/` notes, the review table and plots, `doc/design_review.rst` the cases of the
second review.
