#!/usr/bin/env tclsh
# `make blocks`: the block benches (no locked row) at every corner, then their plots.
#   mcapcv    Mcap's C-V, a - b from -0.2 to 1.5 V
#   invtrip   INV_A's trip against the rail, 0.5 to 3.3 V
#   bigfetiv  the BigFET's I-V
# Each run goes to build/signoff/lois.sim.BENCH.CORNER; the figures are printed as signoff
# prints them. Any failed run fails the target.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set corners {tt ss_hot ss_cold ff_hot ff_cold}
foreach bench {mcapcv invtrip bigfetiv} {
    foreach c $corners {
        if {[catch {exec signoff sim signoff/lois.toml $bench --corner $c --samples 0 \
                        --out build/signoff/lois.sim.$bench.$c 2>@1} out]} {
            puts $out
            puts stderr "blocks.tcl: $bench at $c failed"
            exit 1
        }
        foreach line [split $out \n] {
            if {[string match "$bench $c:*" $line]} { puts $line }
        }
    }
}
if {[catch {exec python3 scripts/plot_blocks.py >@stdout 2>@stderr}]} {
    puts stderr "blocks.tcl: plots failed"
    exit 1
}
