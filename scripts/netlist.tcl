#!/usr/bin/env tclsh
# Netlist the LOIS xschem leaf cells into build/lois_<cell>.spice.
#
#   tclsh scripts/netlist.tcl            ;# all cells
#   tclsh scripts/netlist.tcl rc fci     ;# named cells only
#
# Each result is a plain .subckt ... .ends (no .include/.lib, no top-level
# devices), with the port order of the cell's .sym.  Any xschem failure, a
# missing netlist, a missing .subckt line, a wrong port order or a device
# count that differs from the schematic makes the script exit 1.

set cells_all {rc fci drv keep bigfet}

proc fail {msg} {
    puts stderr "netlist.tcl: ERROR: $msg"
    exit 1
}

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
if {![file readable $rcfile]} { fail "xschemrc not found: $rcfile" }

# run from the project root, whatever the caller's directory
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set builddir [file join $root build]
file mkdir $builddir
# xschem may exit 1 without a netlist when its user dir is missing
file mkdir [file join $env(HOME) .xschem]

set cells [expr {[llength $argv] ? $argv : $cells_all}]

# pin names of a symbol, in file order (= .subckt port order)
proc sym_pins {symfile} {
    set f [open $symfile]; set txt [read $f]; close $f
    set pins {}
    foreach line [split $txt \n] {
        if {[regexp {^B 5 .*\{name=(\S+)\s} $line -> p]} { lappend pins $p }
    }
    return $pins
}

# number of real devices in a schematic (everything but ports and labels)
proc sch_devices {schfile} {
    set f [open $schfile]; set txt [read $f]; close $f
    set n 0
    foreach line [split $txt \n] {
        if {[regexp {^C \{([^\}]+)\}} $line -> sym]} {
            if {![regexp {(^|/)(ipin|opin|iopin|lab_pin|lab_wire)\.sym$} $sym]} { incr n }
        }
    }
    return $n
}

foreach cell $cells {
    set name lois_$cell
    set sch [file join $root xschem $name.sch]
    set sym [file join $root xschem $name.sym]
    set out [file join $builddir $name.spice]
    if {![file readable $sch]} { fail "no schematic $sch" }
    file delete -force $out

    set cmd [list xschem -n -s -q -x --rcfile $rcfile \
                 --tcl {set undo_type memory; set top_is_subckt 1} \
                 -o $builddir -N $name.spice $sch]
    set shown {}
    foreach a $cmd { lappend shown [expr {[string match "* *" $a] ? "'$a'" : $a}] }
    puts "netlist.tcl: [join $shown { }]"
    if {[catch {exec {*}$cmd >@ stdout 2>@ stderr} err]} {
        fail "xschem failed on $name: $err"
    }
    if {![file exists $out]} { fail "xschem wrote no $out" }

    set f [open $out]; set txt [read $f]; close $f
    set ports [sym_pins $sym]
    if {![regexp -line "^\\.subckt\\s+$name\\s+(.*)\$" $txt -> got]} {
        fail "$out has no .subckt $name line"
    }
    if {[string trim $got] ne [join $ports { }]} {
        fail "$out port order '$got' differs from $name.sym '$ports'"
    }
    if {![regexp -line {^\.ends\s*$} $txt]} { fail "$out has no .ends" }
    if {[regexp -line -nocase {^\s*\.(include|inc|lib)\s} $txt]} {
        fail "$out holds an .include/.lib line"
    }
    # device lines: everything not a comment, a control line or a continuation
    set ndev 0
    foreach line [split $txt \n] {
        if {[regexp {^\s*[A-Za-z]} $line]} { incr ndev }
    }
    set want [sch_devices $sch]
    if {$ndev != $want} { fail "$out has $ndev devices, $name.sch has $want" }
    puts "netlist.tcl: $out ok ($ndev devices, ports: $got)"
}
exit 0
