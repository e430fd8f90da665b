# LOIS power-rail ESD clamp, IHP SG13G2 (needs PDK_ROOT, xschem, tclsh).
# Every step is a Tcl script under scripts/.

CELLS    := rc fci drv keep bigfet
NETLISTS := $(CELLS:%=build/lois_%.spice)
LAYOUTS  := $(CELLS:%=build/gds/lois_%.gds)

.PHONY: all netlists clean-netlists

all: netlists

# --- netlists: xschem leaf cells -> build/lois_<cell>.spice ----------------
netlists: $(NETLISTS)

build/lois_%.spice: xschem/lois_%.sch xschem/lois_%.sym scripts/netlist.tcl
	tclsh scripts/netlist.tcl $*

clean-netlists:
	rm -f $(NETLISTS)

# --- layout: Magic scripts -> build/gds/lois_<cell>.gds (EXTBlock added) --
.PHONY: layout
layout: $(LAYOUTS)

build/gds/lois_%.gds: layout/lois_%.tcl scripts/layout.tcl scripts/extblock.py
	tclsh scripts/layout.tcl $*

# --- further targets (simulation, tests, signoff) go below this line -------

.PHONY: hbm test

# The main job: 2 kV HBM at the typical corner on the schematic (rail peak, clamp current).
hbm: netlists
	tclsh scripts/hbm.tcl

# The project's tests and the sign-off of every configuration in signoff/.
test: netlists
	tclsh scripts/test.tcl

.PHONY: hbm-kv
# The transistor zap at 3 and 4 kV at ss_cold and ff_hot, recorded in doc/hbm_kv.md.
hbm-kv: netlists
	tclsh scripts/hbm_kv.tcl

.PHONY: crossings
# Each block's shortest bench at the corners outside the locked set, recorded in doc/crossings.md.
crossings: netlists
	tclsh scripts/crossings.tcl

.PHONY: blocks
# Block benches (Mcap C-V, INV_A trip, BigFET I-V) at every corner, and the two block plots.
blocks: netlists
	tclsh scripts/blocks.tcl
