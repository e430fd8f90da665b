#!/usr/bin/env tclsh
# `make tlp`: the simulated TLP curve of the clamp at all five corners, recorded in doc/tlp.md,
# doc/records/tlp.csv and doc/plots/tlp.png, failures too.
# Runs `signoff sim signoff/lois.toml tlp --corner CORNER --samples 0 --at tlp_v=6,...,130 -j 2`
# a corner at a time, each into its own folder, build/signoff/lois.sim.tlp.rec.CORNER (bench
# benches/tlp.sp: a 100 ns pulse with 10 ns edges of open-circuit height tlp_v behind 50 ohm; the
# levels give 0.1 to 2.5 A). The view is what signoff/lois.toml simulates: the drawn leaves as
# extracted. scripts/tlp.py reads the output and writes the records, the on-resistance and the rail
# at 1.33 A; a run that prints no figures is written down as failed and makes the target fail.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set corners {tt ss_hot ss_cold ff_hot ff_cold}
set levels {6 10 15 20 30 40 50 60 70 80 90 100 110 120 130}
# One corner a call: the deck has no supply, so the corners' vdd has no place in it, and signoff
# sims several corners at once only where a deck uses {vdd}. The levels of a call run two at once.
set out_all {}
set t0 [clock seconds]
foreach c $corners {
    set cmd [list signoff sim signoff/lois.toml tlp --corner $c --samples 0 \
                 --at tlp_v=[join $levels ,] -j 2 --out build/signoff/lois.sim.tlp.rec.$c]
    puts ">>> [join $cmd { }]"
    catch {exec {*}$cmd 2>@1} out
    regsub {\nchild process exited abnormally$} $out {} out
    puts $out
    append out_all $out \n
}
puts "tlp.tcl: the five signoff sim calls took [expr {[clock seconds] - $t0}] s"
set run "signoff sim signoff/lois.toml tlp --corner CORNER --samples 0 --at tlp_v=[join $levels ,] -j 2,\
    one call a corner ([join $corners {, }])"
file mkdir build/tlp doc/records doc/plots
set f [open build/tlp/sim.log w]
puts $f $out_all
close $f
if {[catch {exec python3 scripts/tlp.py record build/tlp/sim.log --levels [join $levels ,] \
                --corners [join $corners ,] --cmd $run --csv doc/records/tlp.csv \
                --md doc/tlp.md --png doc/plots/tlp.png >@stdout 2>@stderr}]} {
    puts stderr "tlp.tcl: a run gave no figures, or the records could not be written"
    exit 1
}
