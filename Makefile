# LOIS power-rail ESD clamp, IHP SG13G2 (needs PDK_ROOT, xschem, tclsh).
# Every step is a Tcl script under scripts/.

CELLS    := rc fci drv keep bigfet
NETLISTS := $(CELLS:%=build/lois_%.spice)

.PHONY: all netlists clean-netlists

all: netlists

# --- netlists: xschem leaf cells -> build/lois_<cell>.spice ----------------
netlists: $(NETLISTS)

build/lois_%.spice: xschem/lois_%.sch xschem/lois_%.sym scripts/netlist.tcl
	tclsh scripts/netlist.tcl $*

clean-netlists:
	rm -f $(NETLISTS)

# --- further targets (simulation, tests, signoff) go below this line -------

.PHONY: hbm test

# The main job: 2 kV HBM at the typical corner on the schematic (rail peak, clamp current).
hbm: netlists
	tclsh scripts/hbm.tcl

# The project's tests and the sign-off of every configuration in signoff/.
test: netlists
	tclsh scripts/test.tcl

.PHONY: blocks
# Block benches (Mcap C-V, INV_A trip, BigFET I-V) at every corner, and the two block plots.
blocks: netlists
	tclsh scripts/blocks.tcl
