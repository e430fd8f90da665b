#!/usr/bin/env tclsh
# The main job: the 2 kV HBM bench at the typical corner, on the schematic.
# Runs `signoff sim signoff/lois.toml hbm --corner tt --samples 0` (no mismatch) and prints its figures, among them the
# rail peak (peak_v) and the BigFET's peak drain current (clamp_a). Exits non-zero if the run
# fails or either figure is missing from its output.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {[catch {exec signoff sim signoff/lois.toml hbm --corner tt --samples 0 2>@1} out]} {
    puts $out
    puts stderr "hbm.tcl: signoff sim failed"
    exit 1
}
puts $out
foreach fig {peak_v clamp_a} {
    if {![regexp -line "^hbm tt: .*\\m$fig=(\[-0-9.eE+\]+)" $out -> value]} {
        puts stderr "hbm.tcl: no $fig in the output"
        exit 1
    }
    set got($fig) $value
}
puts [format "2 kV HBM, tt, schematic: rail peak %.3f V, BigFET peak drain current %.3f A" \
          $got(peak_v) $got(clamp_a)]
