#!/usr/bin/env tclsh
# `make model-cards`: the model bench (model/run.py) at each corner of signoff/lois.limits.toml, one
# corner a run, so that build/model/cards/ holds this build's cards before `signoff run`: its
# rebuilt check compares model/cards/ with the build as it stands before the benches run. Each
# corner's block tables stay in build/model/fitdata/ for tests/test_card_generator.py.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set f [open signoff/lois.limits.toml]; set text [read $f]; close $f
set corners {}
foreach {-> name} [regexp -all -inline -line {^\[\[corner\]\]\nname = "(\w+)"} $text] {
    lappend corners $name
}
if {![llength $corners]} { puts stderr "model_cards.tcl: no corner in signoff/lois.limits.toml"; exit 1 }
file delete -force build/model/cards build/model/fitdata
set failed {}
foreach c $corners {
    set rc [catch {exec signoff sim signoff/lois.toml model --corner $c --samples 0 2>@1} out]
    puts $out
    if {$rc || ![file exists build/model/cards/lois_clamp_$c.mod]} { lappend failed $c }
}
if {[llength $failed]} {
    puts stderr "model_cards.tcl: no card at [join $failed {, }] (see the model bench's output above)"
    exit 1
}
puts "model_cards.tcl: build/model/cards/lois_clamp_{[join $corners ,]}.mod"
