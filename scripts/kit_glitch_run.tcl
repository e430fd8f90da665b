#!/usr/bin/env tclsh
# The command of bench kit_glitch (signoff/lois.toml): benches/kit_glitch.sp, the kit's RC clamp
# sg13g2_IOPadVdd on the glitch bench's stimulus, run through the corner's header. A plain deck
# bench cannot carry it: signoff takes every subckt that a deck instantiates for one of the
# project's cells, and the kit's I/O netlist is none. signoff starts this in the project's root with
# SIGNOFF_HEADER (models, temperature, vdd and options of the corner), SIGNOFF_DIR (this run's
# folder) and SIGNOFF_GLITCH_V (from --at glitch_v=; the deck's 1.0 without it). It writes
# $SIGNOFF_DIR/kit_glitch.sp (the header included, then the deck with the glitch's height), runs
# ngspice on one thread and prints the deck's figures; a run with an ngspice error or a missing
# figure exits non-zero.
proc fail {msg} { puts stderr "kit_glitch_run.tcl: $msg"; exit 1 }
foreach v {SIGNOFF_HEADER SIGNOFF_DIR} {
    if {![info exists env($v)]} { fail "$v is not set (signoff runs this)" }
}
set f [open benches/kit_glitch.sp]; set lines [split [read $f] \n]; close $f
set body [join [lrange $lines 1 end] \n]
if {[info exists env(SIGNOFF_GLITCH_V)]} {
    set h $env(SIGNOFF_GLITCH_V)
    if {![string is double -strict $h]} { fail "SIGNOFF_GLITCH_V = '$h' is not a number" }
    if {[regsub -line {^\.param glitch_v = \S+$} $body ".param glitch_v = $h" body] != 1} {
        fail "benches/kit_glitch.sp has no .param glitch_v line"
    }
}
set deck [file join $env(SIGNOFF_DIR) kit_glitch.sp]
set f [open $deck w]
puts $f "[lindex $lines 0]\n.include $env(SIGNOFF_HEADER)\n$body"
close $f
cd $env(SIGNOFF_DIR)
# the log written as ngspice goes, so that a run stopped by the bench's backstop leaves it
set rc [catch {exec ngspice -b kit_glitch.sp > kit_glitch.log 2>@1}]
set f [open kit_glitch.log]; set log [read $f]; close $f
# the deck stops a run after a count of time points (`stop after`): one that ends before the
# glitch's window does is not finished, whatever else it printed
if {![regexp -line {^npts = (\S+)$} $log -> npts] || ![regexp -line {^t_end = (\S+)$} $log -> t_end]} {
    fail "ngspice printed no npts and t_end (kit_glitch.log)"
}
if {$t_end < 50.2e-6 * (1 - 1e-6)} {
    fail "not finished: stopped at [format %.4g $t_end] s after [format %.0f $npts] time points (kit_glitch.log)"
}
if {$rc || [regexp -line {^\s*(Error|error:)|Timestep too small} $log]} { fail "ngspice failed (kit_glitch.log)" }
set n 0
foreach line [split $log \n] {
    if {[regexp {^(rail_min_v|id_peak_ma|ton_ns|id_after_ua) = (\S+)$} [string trim $line] -> k v] \
            && [string is double -strict $v]} {
        puts "$k = $v"; incr n
    }
}
if {$n != 4} { fail "$n of 4 figures printed (kit_glitch.log)" }
