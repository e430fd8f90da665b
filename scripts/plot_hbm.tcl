#!/usr/bin/env tclsh
# `make plots-hbm`: the 2 kV HBM waveforms of the datasheet, doc/plots/hbm_waves.png.
# Runs `signoff sim signoff/lois.toml hbm --corner tt,ss_hot --samples 0` (typical, and ss_hot, the
# corner of the highest rail peak; no mismatch; the extracted leaves), which leaves each corner's
# table in build/signoff/lois.sim.hbm/spec/hbm/CORNER/hbm.dat, then scripts/plot_hbm.py on the two
# tables. A run that prints no figures, a missing table or a failed plot fails the target.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set corners {tt ss_hot}
set cmd [list signoff sim signoff/lois.toml hbm --corner [join $corners ,] --samples 0]
puts ">>> [join $cmd { }]"
catch {exec {*}$cmd 2>@1} out
regsub {\nchild process exited abnormally$} $out {} out
puts $out
set dats {}
foreach c $corners {
    if {![regexp -line "^hbm $c: .*\\mpeak_v=(\[-0-9.eE+\]+)" $out -> peak]} {
        puts stderr "plot_hbm.tcl: the hbm run at $c gave no figures"
        exit 1
    }
    set dat build/signoff/lois.sim.hbm/spec/hbm/$c/hbm.dat
    if {![file exists $dat]} {
        puts stderr "plot_hbm.tcl: the hbm run at $c left no $dat"
        exit 1
    }
    puts "plot_hbm.tcl: $c rail peak $peak V"
    lappend dats $dat
}
if {[catch {exec python3 scripts/plot_hbm.py {*}$dats doc/plots/hbm_waves.png --run [join $cmd { }] \
                >@stdout 2>@stderr}]} {
    puts stderr "plot_hbm.tcl: the plot failed"
    exit 1
}
