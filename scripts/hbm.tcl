#!/usr/bin/env tclsh
# The main job: the 2 kV HBM bench at the typical corner, as signoff/lois.toml simulates it (the
# extracted netlist of each drawn leaf, the schematic of the rest).
# Runs `signoff sim signoff/lois.toml hbm --corner tt --samples 0` (no mismatch) and prints its
# figures and the verdict of each row on them. It fails where the bench can't run (no figures) or
# where a row of the specification (signoff/lois.limits.toml) is missed; a missed row of the
# project's own (budgets, listed in signoff/pending) is printed and does not fail the job.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# rows of the specification: the names in the locked limits file
set f [open signoff/lois.limits.toml]; set lock [read $f]; close $f
set spec_rows [regexp -all -inline -line {^name = "(\w+)"} $lock]
set spec_rows [lmap {all name} $spec_rows {set name}]

catch {exec signoff sim signoff/lois.toml hbm --corner tt --samples 0 2>@1} out
regsub {\nchild process exited abnormally$} $out {} out
puts $out
foreach fig {peak_v clamp_a} {
    if {![regexp -line "^hbm tt: .*\\m$fig=(\[-0-9.eE+\]+)" $out -> value]} {
        puts stderr "hbm.tcl: the bench gave no $fig (it did not run)"
        exit 1
    }
    set got($fig) $value
}
set failed 0
foreach {line row} [regexp -all -inline -line {^row (\w+), missed.*$} $out] {
    if {$row in $spec_rows} {
        puts stderr "hbm.tcl: row $row of the specification is missed"
        set failed 1
    } else {
        puts "hbm.tcl: project row $row missed (listed in signoff/pending): $line"
    }
}
puts [format "2 kV HBM, tt: rail peak %.3f V, BigFET peak drain current %.3f A" \
          $got(peak_v) $got(clamp_a)]
exit $failed
