#!/usr/bin/env tclsh
# The netlist that signoff/lois.toml simulates for a drawn leaf: build/merged/lois_<cell>.spice.
#
#   tclsh scripts/extract.tcl bigfet
#
# `signoff extract signoff/lois_<cell>.toml lois_<cell>` matches the layout against the schematic
# and writes Magic's flat capacitance extraction, one device a finger, to
# build/extracted/lois_<cell>.spice; scripts/merge_fingers.py then writes each run of parallel
# fingers as devices of at most 50 fingers for the BigFET (the schematic's partition) and as one
# device elsewhere, keeping every capacitor. At tt the merged netlist gave a 2 kV HBM peak within
# 0.4 % of the per-finger one (doc/design-notes.md), at a twelfth of the run time.
#   tclsh scripts/extract.tcl clamp          ;# the top cell: build/extracted/lois_clamp.spice only
proc fail {msg} { puts stderr "extract.tcl: ERROR: $msg"; exit 1 }
if {[llength $argv] != 1} { fail "usage: extract.tcl CELL" }
set cell [lindex $argv 0]
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set max [expr {$cell eq "bigfet" ? 50 : 1000}]
file mkdir build/merged
file delete -force build/extracted/lois_$cell.spice build/merged/lois_$cell.spice
if {[catch {exec signoff extract signoff/lois_$cell.toml lois_$cell >@stdout 2>@stderr} err]} {
    fail "signoff extract failed on lois_$cell: $err"
}
if {![file exists build/extracted/lois_$cell.spice]} { fail "no build/extracted/lois_$cell.spice" }
# the top cell: signoff's own flat extraction is the view (its one row runs on it); no merge
if {$cell eq "clamp"} { exit 0 }
if {[catch {exec python3 scripts/merge_fingers.py build/extracted/lois_$cell.spice \
                build/merged/lois_$cell.spice --max-fingers $max >@stdout 2>@stderr} err]} {
    fail "merge_fingers.py failed on lois_$cell: $err"
}
