# LOIS — power-rail ESD clamp for a 1.2 V core rail, IHP SG13G2

## Description

LOIS is a rail-to-rail ESD clamp for an always-on 1.2 V core supply. A feedback-control-inverter
detector drives a 6000 um sg13_hv NMOS BigFET. The detector's MOS capacitor sits between two nodes
that both settle to vdd in standby, so it carries no voltage and no gate current; standby leakage
is 0.2 nA at 27 C. The clamp holds a 2 kV human-body-model zap into the unpowered rail to 2.38 V
at worst against a 3.3 V limit.

- Supply rail: 1.08 to 1.32 V; junction temperature -40 to 125 C.
- 2 kV HBM into the unpowered rail: peak rail 2.38 V; the BigFET carries 1.29 A.
- Standby current: 0.20 nA (27 C, 1.2 V, typical), 390 nA (125 C, 1.32 V, fast).
- Power-on: 15.6 uA peak on a 10 us ramp. The fastest safe rise time is 10 us.
- On a powered rail the detector is blind by design; see below.
- Area: 19144 um2 for the five drawn cells. No logic.
- Views: xschem schematics, Magic layout, extracted netlists, and a Verilog-A model
  (`model/lois_clamp.va`, OpenVAF) within 2 % of the transistors on the 2 kV peak.

Each figure below names its view and its run. Views:
- **extracted**: transistors with all five leaves drawn and extracted, and the ESD path's strap
  resistance in series.
- **schematic**: the xschem leaves with estimated wire loads.
- **model**: the Verilog-A model, fitted at that corner from block benches on the extracted leaves.

"signoff run" means `signoff run signoff/lois.toml`, as `make test` runs it. The README names the
commit of the run.

## Pins

| pin | type | function |
|---|---|---|
| `vdd` | power | the protected 1.2 V core rail; the BigFET's drain |
| `vss` | ground | ground; the BigFET's source and body, and the substrate ties |
| `en_n` | input, active low | disable. Held low, tied to vss or left open, the clamp is armed. |

**The en_n rule.** Drive en_n high only from a source that vdd does not feed, and at least 1 us
before vdd rises. The clamp then stays off through a power-up as fast as 5 ns: bench `enpup`,
row `enpup_off`, 4.9 uA at ff_hot against 100 uA (extracted, signoff run).

en_n driven high at 1.32 V through 10 kOhm draws 5.0 to 6.2 uA, through the keeper's filter
resistors to vss: row `en_high`, 6.2 uA worst at ss_cold (extracted, signoff run).

Tied to vdd, en_n is misused. The armed clamp fires on a fast power-up (bench `enpuptied`,
printed only). en_n open (0.3 pF to each rail), or driven by an inverter on the zapped rail, does
not disable the clamp during a zap: rows `hbmopen_peak` and `hbminv_peak`, both 2.377 V at
ss_hot, with on-times of 915 ns (extracted, signoff run).

## Behaviour

- **Unpowered rail, fast edge (ESD).** The rail's edge lifts trig. a and b are held low, and the
  driver takes g up with the rail, so the BigFET conducts. R then charges a through Mcap until
  INV_A trips. The clamp holds until the rail has collapsed: 915 ns at ff_hot, 1.47 us at ss_cold
  and 1.48 us at tt.
- **Powered rail: blind by design.** In standby, INV_FB holds b at vdd. A step on the powered
  rail drags a along through Mcap, so the detector does not fire.
  - A 0.5 V, 10 ns step on a rail at 1.32 V never lifts g to 0.1 V: row `step_release`, 0 us at
    every corner (extracted, signoff run).
  - LOIS therefore protects an unpowered rail (handling, assembly). It is not a transient
    suppressor for a powered supply.
  - A latch forced on with the rail powered times out in 2.23 us at worst: row `latch_timeout`
    (extracted, signoff run).
- **Power-up from 0 V.** A slow ramp bootstraps Mcap and the loop settles off.
  - Peak BigFET current on a 10 us ramp: 15.6 uA at ff_hot. Over 30 mismatch samples the worst
    is 20.7 uA, and trig stays at or below 4.2 mV.
  - **Fastest safe rise time: 10 us.** This is the shortest ramp at which every corner stays at
    or below 100 uA. At 5 us, ff_hot draws 107 uA. At 1 us the clamp partly fires at the hot
    corners: 1.1 mA at ss_hot, 18.9 mA at ff_hot.
  - Source: `make por-sweep` (`doc/por_sweep.md`, extracted). The ramp was stepped down from
    100 us until a corner passed 100 uA.
  - A faster ramp is safe with the en_n rule above.

## Locked rows of the specification

All figures are at the worst corner. The limits are in `signoff/lois.limits.toml`.

| row | limit | figure | view | where | run |
|---|---|---|---|---|---|
| `main_tt` | BigFET peak current under 2 kV HBM at least 1.2 A | 1.292 A | extracted | tt | signoff run, bench hbm |
| `main` | the same at every corner | 1.291 A | extracted | ff_hot | signoff run, bench hbm |
| `hbm_peak` | peak rail under 2 kV HBM at most 3.3 V | 2.377 V | extracted | ss_hot | signoff run, bench hbm |
| `hbm_on` | on-time (g above 0.5 V) at least 500 ns | 915 ns | extracted | ff_hot | signoff run, bench hbm |
| `step_release` | g below 0.1 V within 10 us of a 0.5 V step at 1.32 V | 0 us | extracted | every corner | signoff run, bench step |
| `leak_tt` | standby current at most 50 nA (1.2 V, 27 C, tt) | 0.201 nA extracted; 0.200 nA schematic | extracted; schematic | tt | signoff run; `signoff run signoff/lois_schematic.toml` |
| `leak_ff_hot` | standby current at most 20 uA (1.32 V, 125 C, ff) | 390 nA | extracted | ff_hot | signoff run, bench leak |
| `cap_v` | standby voltage across Mcap at most 50 mV | 0.0018 mV | extracted | ff_hot | signoff run, bench leak |
| `por_peak` | BigFET current on a 10 us ramp to 1.32 V at most 100 uA | 15.6 uA | extracted | ff_hot | signoff run, bench por |
| `por_peak_mc` | the same, 30 mismatch samples at tt, ss_cold and ff_hot | 20.7 uA | extracted | ff_hot | signoff run, bench por |
| `latch_off` | trig at most 0.3 V over the ramp and 10 us after, 30 samples | 0.0042 V | extracted | ff_hot | signoff run, bench por |
| `model_agree` | the model's 2 kV peak within 10 % of the transistors' | 1.92 % | model against extracted | ss_cold | signoff run, bench model |
| `por_1us` (stretch) | BigFET current on a 1 us ramp at most 1 mA, tt | 17.2 uA | extracted | tt | signoff run, bench por1us |
| `model_3kv` (stretch) | 3 kV HBM peak at most 3.3 V, tt, on the model | 2.508 V | model | tt | signoff run, bench model |

The project also sets rows of its own in `signoff/lois.toml`:
- HBM under 30 mismatch samples at every corner: 2.382 V.
- The rail after release: 0.95 V against 1.32 V.
- Mcap's oxide under a zap: 0.49 V.
- The turn-on rail: 2.372 V against 2.5 V.
- The model's spike: 2.1 %. The model's plateau: 0.6 %.

Three architecture budgets are out of reach after three recorded attempts each. They are printed
as unmet in `signoff/pending`:
- hold 0.917 us against 1.0 us;
- g tracking the rail at -1.13 V against -0.3 V;
- g on a power-on ramp at 0.223 V against 0.08 V.

The specification's limits that these budgets serve are met.

## ESD coverage

**Transistor-level HBM covers only the MOS channel, not snapback or thermal failure.** The
benches simulate the kit's PSP models. These models have no parasitic bipolar snapback, no
second breakdown, no self-heating and no oxide or junction failure. A peak rail of 3.3 V or less
shows that the BigFET's channel carries the zap at that voltage. It does not show that any device
survives the energy. That needs silicon (TLP, HBM testing) or a failure model outside this kit.

HBM from 0.5 to 4 kV (`make records`; `doc/records.md`, `doc/hbm_kv.md`):

![HBM peak against kV, model and transistors](plots/hbm_kv.png)

- The transistor points (extracted) at 0.5, 2, 3 and 4 kV come from `make hbm-kv`. The model's
  sweep in 0.5 kV steps comes from `make records-model`.
- At 4 kV, ss_hot reaches 3.480 V on the transistors (3.453 V on the model), over 3.3 V. Every
  other corner stays under 3.1 V. 3 kV stays at or below 2.937 V.
- The model lies within -2.7 % to +1.3 % of the transistors at every transistor point.

The rail and the BigFET's gate under 2 kV at tt and at the worst corner, ss_hot (extracted;
`signoff sim signoff/lois.toml hbm --corner tt,ss_hot --samples 0`, `make plots-hbm`):

![HBM rail and gate](plots/hbm_waves.png)

The peak has two parts:
- a turn-on spike near 2 ns, which is highest at the cold corners (2.200 V at ss_cold);
- a plateau at 10 ns, with g on the rail and the BigFET a diode carrying 1.29 A, which is highest
  at the hot corners (2.377 V at ss_hot).

## Power-on current against rise time

![Power-on current against rise time](plots/por_rise.png)

- The plot shows the BigFET's peak drain current on a ramp to 1.32 V through 10 Ohm into 100 pF.
- Transistor points (extracted) are at 100, 10, 5, 2, 1 and 0.5 us, from `make por-sweep`.
- The model's sweep runs from 1 us to 1 ms, three points a decade, from `make records-model`.
- Before the model's sweep was recorded, the model matched the transistors at 1 and 10 us at
  every corner, within a factor of 0.55 to 1.14 (`doc/records.md`).

## Area and layout

| cell | area (um2) | contents |
|---|---|---|
| `lois_rc` | 2702.3 | R (rppd 0.5 x 800 um), Mcap (sg13_lv PMOS 30 x 30 um in its own n-well) |
| `lois_fci` | 4485.6 | INV_A, INV_FB, MCB (hv NMOS 40 x 40 um), RT (rppd 0.5 x 2000 um) |
| `lois_drv` | 2972.9 | driver: hv PMOS 800 um, hv NMOS 100 um, RG (rppd 0.5 x 600 um) |
| `lois_keep` | 1566.2 | en_n filter, keepers |
| `lois_bigfet` | 7417 | 600 fingers of 10 x 0.45 um in six rows, ptap rows and ring |
| whole clamp | 19144 | the five cells (no top cell is drawn) |

- The areas are the drawn cells' `area_um2`, from `signoff run signoff/lois_<cell>.toml`. Every
  cell has zero DRC errors and an LVS match.
- The ESD path's metal inside the BigFET is 0.0524 ohm on the drain and 0.0522 ohm on the source,
  at 125 C. `layout/lois_bigfet.tcl` prints these values from its own geometry.
- Layout rules, measured on the GDS by `scripts/layout_rules.py` (`make test`):
  - LU.b, the farthest N+ from a substrate tie: 10.44 um worst, in `lois_fci`, against 20 um.
  - The least space beside wide metal: 1.70 um on Metal3 to Metal5, in `lois_bigfet`, against
    0.6 um.

![BigFET layout](plots/lois_bigfet.png)

![Core cells](plots/lois_core.png)

## The Verilog-A model

`model/lois_clamp.va` has the ports `vdd vss en_n`, continuous time and no events. To build and
use it:

1. Build it with `make model`. This gives `build/model/lois_clamp.osdi` (OpenVAF).
2. Load it in a deck with `pre_osdi lois_clamp.osdi` at the top of `.control`.
3. Instantiate it as `N1 vdd 0 en_n lois_clamp_fit`, with the `.model` card that the command
   bench `model` writes at each corner
   (`build/signoff/lois.sim.model/spec/model/<corner>/model_hbm/lois_clamp_params.inc`).

The model has the circuit's nodes a, trig, b, g and dis, and the following elements:
- R and Mcap's C-V;
- EKV currents for each transistor, which fade below threshold;
- RT and RG;
- the BigFET's current, gate charge, gate-drain and drain-junction capacitance;
- the straps' resistance.

Every parameter is fitted at the corner by `model/fit.py`, from the block benches
`benches/model_*.sp` on the extracted leaves.

The model agrees with the transistors on the 2 kV peak within 0.2 to 1.9 % over the five corners
(row `model_agree`, signoff run).

It has no snapback, no self-heating and no leakage from gate tunnelling. Use it for
system-level HBM and power-on studies, not for standby leakage.
