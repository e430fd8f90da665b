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
