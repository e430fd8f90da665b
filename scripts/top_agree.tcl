#!/usr/bin/env tclsh
# `make top-agree`: the 2 kV HBM peak at tt on the drawn macro (the top cell extracted, signoff/
# lois_clamp.toml's hbm_top) and on the estimated one (signoff/lois.toml's hbm_top_est), recorded
# in doc/top_agree.md by scripts/top_agree.py, which fails past 1 %. A failed run fails.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
file mkdir build/top_agree
foreach {name cmd} {
    extracted {signoff sim signoff/lois_clamp.toml hbm_top --corner tt}
    estimated {signoff sim signoff/lois.toml hbm_top_est --corner tt --samples 0}
} {
    puts ">>> $cmd"
    if {[catch {exec {*}$cmd 2>@1} out]} {
        puts stderr "top_agree.tcl: $cmd failed:\n$out"
        exit 1
    }
    puts $out
    set f [open build/top_agree/$name.out w]; puts $f $out; close $f
}
if {[catch {exec python3 scripts/top_agree.py build/top_agree/extracted.out \
                build/top_agree/estimated.out doc/top_agree.md >@stdout 2>@stderr}]} {
    puts stderr "top_agree.tcl: the two views differ by more than 1 %, or a peak is missing"
    exit 1
}
