# LOIS power-rail ESD clamp, IHP SG13G2 (needs PDK_ROOT, xschem, tclsh).
# Every step is a Tcl script under scripts/.

CELLS    := rc fci drv keep bigfet
NETLISTS := $(CELLS:%=build/lois_%.spice)
LAYOUTS  := $(CELLS:%=build/gds/lois_%.gds)
MERGED   := $(CELLS:%=build/merged/lois_%.spice)

.PHONY: all netlists clean-netlists
# keep every built file (the GDS between a layout script and its extraction too)
.SECONDARY:

all: netlists

# --- netlists: xschem leaf cells -> build/lois_<cell>.spice ----------------
netlists: $(NETLISTS) build/lois_clamp.spice

build/lois_%.spice: xschem/lois_%.sch xschem/lois_%.sym scripts/netlist.tcl
	tclsh scripts/netlist.tcl $*

# the top cell's schematic for LVS: the leaves and spice/lois_clamp_drawn.spice
build/lois_clamp.spice: $(NETLISTS) spice/lois_clamp_drawn.spice scripts/netlist_top.tcl
	tclsh scripts/netlist_top.tcl

clean-netlists:
	rm -f $(NETLISTS) build/lois_clamp.spice

# --- layout: Magic scripts -> build/gds/lois_<cell>.gds (EXTBlock added) --
.PHONY: layout
layout: $(LAYOUTS) build/gds/lois_clamp.gds

build/gds/lois_%.gds: layout/lois_%.tcl scripts/layout.tcl scripts/extblock.py
	tclsh scripts/layout.tcl $*

# bigfet's script sources its strap-resistance model
build/gds/lois_bigfet.gds: layout/strap_res.tcl

# the top cell: the five leaves' GDS placed and wired; it also writes build/lef/lois_clamp.lef and
# reads the BigFET's printed resistances from build/gds/lois_bigfet.log
build/gds/lois_clamp.gds: $(LAYOUTS) layout/strap_res.tcl

# --- extracted: LVS match, Magic's extraction, fingers merged -> build/merged/ --
.PHONY: extracted
extracted: extracted-leaves build/extracted/lois_clamp.spice

# the five leaves alone (netlists, layout, merged extraction): what signoff/lois.toml simulates, and
# what its planted faults rebuild
.PHONY: extracted-leaves
extracted-leaves: $(MERGED)

build/merged/lois_%.spice: build/gds/lois_%.gds build/lois_%.spice signoff/lois_%.toml scripts/extract.tcl scripts/merge_fingers.py
	tclsh scripts/extract.tcl $*

# the top cell: signoff's flat extraction (LVS against build/lois_clamp.spice first)
build/extracted/lois_clamp.spice: build/gds/lois_clamp.gds build/lois_clamp.spice signoff/lois_clamp.toml scripts/extract.tcl
	tclsh scripts/extract.tcl clamp

# --- model: the Verilog-A clamp model compiled by OpenVAF ------------------
.PHONY: model
model: build/model/lois_clamp.osdi

build/model/lois_clamp.osdi: model/lois_clamp.va scripts/build_model.tcl
	tclsh scripts/build_model.tcl

# --- model cards: the model bench at each corner -> build/model/cards/, which signoff's rebuilt
# check holds model/cards/ to; it judges the build before its benches run, so `make test` makes them
.PHONY: model-cards
model-cards: netlists extracted model
	tclsh scripts/model_cards.tcl

# --- further targets (simulation, tests, signoff) go below this line -------

.PHONY: hbm test

# The main job: 2 kV HBM at the typical corner on the extracted leaves (rail peak, clamp current).
hbm: netlists extracted
	tclsh scripts/hbm.tcl

# The project's tests and the sign-off of every configuration in signoff/.
test: netlists extracted model model-cards
	tclsh scripts/test.tcl

.PHONY: hbm-kv
# The transistor zap at 0.5, 2, 3 and 4 kV at every corner, recorded in doc/hbm_kv.md and doc/records/.
hbm-kv: netlists extracted
	tclsh scripts/hbm_kv.tcl

.PHONY: hbm-pre
# 2 kV onto a rail left at 0.3, 0.6 and 0.95 V or held at 1.2 V, at every corner: the arming
# level and the powered zap, recorded in doc/hbm_pre.md and doc/records/.
hbm-pre: netlists extracted
	tclsh scripts/hbm_pre.tcl

.PHONY: crossings
# Each block's shortest bench at the corners outside the locked set, recorded in doc/crossings.md.
crossings: netlists extracted
	tclsh scripts/crossings.tcl

.PHONY: blocks
# Block benches (Mcap C-V, INV_A trip, BigFET I-V) at every corner, and the two block plots.
blocks: netlists
	tclsh scripts/blocks.tcl

.PHONY: por-sweep
# The power-on ramp at every corner from 100 us down to 100 ns, and faster until every corner passes
# 100 uA; each corner's fastest safe rise time, in doc/por_sweep.md.
por-sweep: netlists extracted
	tclsh scripts/por_sweep.tcl

.PHONY: plots-hbm
# The 2 kV HBM rail and gate waveforms at tt and ss_hot, drawn into doc/plots/hbm_waves.png.
plots-hbm: netlists extracted
	tclsh scripts/plot_hbm.tcl

.PHONY: tlp
# The simulated TLP curve (100 ns, 10 ns edges, 50 ohm; 0.1 to 2.5 A) at every corner: the
# on-resistance and the rail at 1.33 A, in doc/tlp.md, doc/records/tlp.csv and doc/plots/tlp.png.
tlp: netlists extracted
	tclsh scripts/tlp.tcl

.PHONY: glitch-sweep
# A supply glitch of 0.5 to 2.0 V on the powered rail at every corner, recorded for one circuit in
# doc/records/glitch_$(GLITCH).csv; doc/glitch_sweep.md and doc/plots/glitch_sweep.png set every
# recorded circuit side by side. The product's circuit is the landed one, whose latch holds the
# BigFET on until the RC times out (GLITCH=landed); a redesign would be recorded as GLITCH=redesign.
GLITCH ?= landed
glitch-sweep: netlists extracted-leaves
	tclsh scripts/glitch_sweep.tcl $(GLITCH)

.PHONY: records-model records
# The model's sweeps (HBM 0.5 to 4 kV, power-on 1 us to 1 ms, every corner) against the
# transistor points that hbm-kv and por-sweep recorded, in doc/records.md and doc/records/.
records-model: netlists extracted model
	tclsh scripts/records.tcl

# Every record beyond CI: the transistor points first, then the model against them.
records: hbm-kv hbm-pre por-sweep glitch-sweep
	$(MAKE) records-model

.PHONY: top-agree
# The drawn macro against the estimated one on the 2 kV peak at tt (within 1 %), in doc/top_agree.md.
top-agree: netlists extracted
	tclsh scripts/top_agree.tcl

.PHONY: kit-glitch
# The kit's RC-triggered supply clamp (sg13g2_IOPadVdd) on the glitch bench's stimulus at every
# corner at +1.0 and +1.5 V, beside LOIS's glitch rows, in doc/kit_glitch.md (bench kit_glitch:
# records, no row). JOBS=1 runs one simulation at a time (default 2).
kit-glitch: netlists extracted-leaves
	tclsh scripts/kit_glitch.tcl
