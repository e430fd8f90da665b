#!/usr/bin/env tclsh
# Draw a LOIS leaf in Magic and write build/gds/lois_<cell>.gds.
#
#   tclsh scripts/layout.tcl bigfet        ;# one cell
#
# Magic runs layout/lois_<cell>.tcl in batch, from the project's root, with the kit's rc file;
# that script places the kit's device generators by coordinates, wires them, labels the ports
# on metal and writes the GDS. Then scripts/extblock.py adds EXTBlock over the rppd bodies,
# which Magic leaves out. Magic's output goes to build/gds/lois_<cell>.log, and the lines that
# the script prints about the cell (`lois_<cell>: ...`) are shown. A Magic error, a missing GDS or
# a failed EXTBlock step exits 1.
proc fail {msg} { puts stderr "layout.tcl: ERROR: $msg"; exit 1 }

if {[llength $argv] != 1} { fail "usage: layout.tcl CELL" }
set cell [lindex $argv 0]
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { fail "PDK_ROOT is not set" }
set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
if {![file readable $rc]} { fail "no Magic rc file $rc" }

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set script layout/lois_$cell.tcl
set gds build/gds/lois_$cell.gds
if {![file readable $script]} { fail "no layout script $script" }
file mkdir build/gds build/mag
file delete -force $gds

puts "layout.tcl: magic $script (log build/gds/lois_$cell.log)"
set log build/gds/lois_$cell.log
if {[catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null >$log 2>@stderr} err]} {
    fail "magic failed on $script: $err (log $log)"
}
# the lines that the script itself prints about the cell (lois_<cell>: ...)
set f [open $log]; set text [read $f]; close $f
foreach line [split $text \n] {
    if {[string match "lois_$cell:*" $line]} { puts $line }
}
if {![file exists $gds]} { fail "$script wrote no $gds" }
set py [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
if {[catch {exec $py scripts/extblock.py $gds >@stdout 2>@stderr} err]} {
    fail "extblock.py failed on $gds: $err"
}
puts "layout.tcl: $gds ok"
