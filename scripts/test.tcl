#!/usr/bin/env tclsh
# LOIS is signed off by `signoff run` on each configuration in signoff/: the whole clamp on its
# extracted leaves at the locked corners and under mismatch (lois.toml), each drawn leaf's DRC,
# LVS and block row (lois_<cell>.toml), and the leakage on the schematic (lois_schematic.toml).
# lois.toml also fits the Verilog-A model at every corner (the command bench model) and compares it
# with the transistors; `make test` builds the model first (`make model`).
# Before that, the project's own measurements are held to their known answers (pytest, tests/),
# and the drawn leaves to the two layout rules that the specification names (LU.b and the space
# beside wide metal, scripts/layout_rules.py on build/gds/). Every unmet row stands in
# signoff/pending, printed whole at the end. A failed step, or a verdict other than SIGNOFF PASS or
# SIGNOFF OPEN, fails the target.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc run {args} {
    puts ">>> $args"
    if {[catch {exec {*}$args >@stdout 2>@stderr} err opts]} {
        puts stderr "test.tcl: failed: $args"
        exit 1
    }
}

run python3 -m pytest -q tests
run python3 scripts/layout_rules.py {*}[lsort [glob build/gds/lois_*.gds]]

set configs {}
foreach f [lsort [glob -nocomplain signoff/*.toml]] {
    if {[string match *.limits.toml $f]} continue
    lappend configs $f
}
if {![llength $configs]} {
    puts stderr "test.tcl: no configuration in signoff/"
    exit 1
}
set failed 0
foreach cfg $configs {
    puts ">>> signoff run $cfg"
    set log [file join build [file rootname [file tail $cfg]].signoff.log]
    file mkdir build
    set rc [catch {exec signoff run $cfg |& tee $log >@stdout}]
    set f [open $log]; set lines [split [string trimright [read $f]] \n]; close $f
    set verdict [lindex $lines end]
    # the verdict is the last line: "SIGNOFF PASS ..." or "SIGNOFF OPEN ..." (all that failed is pending)
    if {![regexp {^SIGNOFF (PASS|OPEN)( |$)} $verdict]} {
        puts stderr "test.tcl: $cfg: verdict '$verdict'"
        set failed 1
    } elseif {$rc} {
        puts stderr "test.tcl: $cfg: signoff exited non-zero"
        set failed 1
    }
}

puts "\n==== signoff/pending (every row not yet met and every part not yet built) ===="
if {![file exists signoff/pending]} {
    puts stderr "test.tcl: signoff/pending is missing"
    exit 1
}
set f [open signoff/pending]; puts [read $f]; close $f
exit $failed
