# `make por-sweep`: the power-on ramp (benches/por.sp) swept in rise time at all five corners, no
# mismatch, recorded in doc/por_sweep.md and doc/records/por_transistors.csv, failures too.
# Runs `signoff sim signoff/lois.toml por --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0
# --at ramp_us=100,10,5,2,1,0.5,0.2,0.1 -j 4`: every corner down to 100 ns, whatever it reads. Then
# one faster ramp a call (0.05, 0.02, 0.01 ... us, a 1-2-5 series down to 1 ns) until every corner's
# BigFET current (id_peak_ua) has passed 100 uA, the por_peak limit, at some ramp. A corner's
# fastest safe rise time is the shortest ramp of the sweep at which its BigFET current stays at or
# below 100 uA, at every slower ramp of the sweep too; the clamp's is the slowest of the five. The
# view is what signoff/lois.toml simulates: the extracted netlist of every leaf that has a layout
# there. A run that prints no figures is written down as failed and makes the target fail.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source scripts/record_tables.tcl

set corners {tt ss_hot ss_cold ff_hot ff_cold}
set limit_ua 100
set main {100 10 5 2 1 0.5 0.2 0.1}
set fast {0.05 0.02 0.01 0.005 0.002 0.001}
set names {id_peak_ua iclamp_peak_ua g_peak_v trig_peak_v}

# Runs the por bench at every corner for the ramps given (us); returns its output. Each call has its
# own folder, so that the runs' decks and logs are kept side by side.
proc sweep {ramps} {
    global corners
    set out build/signoff/lois.sim.por.ramp_[join $ramps _]
    set cmd [list signoff sim signoff/lois.toml por --corner [join $corners ,] --samples 0 \
                 --at ramp_us=[join $ramps ,] -j 4 --out $out]
    puts ">>> [join $cmd { }]"
    catch {exec {*}$cmd 2>@1} o
    regsub {\nchild process exited abnormally$} $o {} o
    puts $o
    return [list $cmd $o]
}

# Files the figures of each "por CORNER ramp_us=X: name=value, ..." line under fig(CORNER,RAMP) for
# the ramps asked (signoff prints 10 as 10.0); the values are kept as signoff printed them.
proc collect {out ramps} {
    global fig
    foreach line [split $out \n] {
        if {![regexp {^por (\w+) ramp_us=([0-9.eE+-]+): (.*)$} $line -> c r figs]} continue
        foreach want $ramps {
            if {abs($r - $want) > 1e-9 * $want} continue
            foreach kv [split $figs ,] {
                if {[regexp {^\s*(\w+)=(\S+)} $kv -> k v]} { dict set fig($c,$want) $k $v }
            }
        }
    }
}

# 1 when every figure of the corner is there for the ramp
proc complete {c ramp} {
    global names fig
    if {![info exists fig($c,$ramp)]} { return 0 }
    foreach n $names {
        if {![dict exists $fig($c,$ramp) $n] || ![string is double -strict [dict get $fig($c,$ramp) $n]]} {
            return 0
        }
    }
    return 1
}

# 1 when the corner's BigFET current passes the limit at the ramp
proc over {c ramp} {
    global fig limit_ua
    return [expr {[dict get $fig($c,$ramp) id_peak_ua] > $limit_ua}]
}

# The corner's fastest safe ramp over the ramps run so far (slowest first), the first ramp at which
# it passes the limit ("" while none), and whether a run of it failed.
proc corner_safe {c} {
    global ramps
    set safe ""; set bad ""
    foreach r [lsort -real -decreasing $ramps] {
        if {![complete $c $r]} { return [list $safe $r 1] }
        if {[over $c $r]} { set bad $r; break }
        set safe $r
    }
    return [list $safe $bad 0]
}

set cmds {}
set ramps {}
set failed 0
set stop_reason ""
lassign [sweep $main] cmd out
lappend cmds $cmd
collect $out $main
set ramps $main
foreach c $corners {
    foreach r $main {
        if {![complete $c $r]} {
            set failed 1
            set stop_reason "the run at $r us gave no figures at $c"
        }
    }
}
if {!$failed} {
    foreach r $fast {
        set open 0
        foreach c $corners {
            if {[lindex [corner_safe $c] 1] eq ""} { set open 1 }
        }
        if {!$open} {
            set stop_reason "every corner's BigFET current has passed $limit_ua uA at some ramp"
            break
        }
        lassign [sweep [list $r]] cmd out
        lappend cmds $cmd
        collect $out [list $r]
        lappend ramps $r
        foreach c $corners {
            if {![complete $c $r]} {
                set failed 1
                set stop_reason "the run at $r us gave no figures at $c"
            }
        }
        if {$failed} break
    }
}
if {$stop_reason eq ""} {
    set stop_reason "the series ends at [lindex $fast end] us"
}
set ramps [lsort -real -decreasing $ramps]

# each corner's fastest safe rise time, and the clamp's: the slowest of them
set safe_rows {}
set clamp_safe ""
set clamp_open 0
foreach c $corners {
    lassign [corner_safe $c] safe bad bad_run
    if {$bad_run} {
        set text "not known: the run at $bad us gave no figures"
        set clamp_open 1
    } elseif {$safe eq ""} {
        set text "none: already at $bad us the BigFET passes $limit_ua uA"
        set clamp_open 1
    } elseif {$bad eq ""} {
        set text "$safe us or faster (the sweep ends there at or below $limit_ua uA)"
        if {$clamp_safe eq "" || $safe > $clamp_safe} { set clamp_safe $safe }
    } else {
        set text "$safe us (at $bad us it passes $limit_ua uA)"
        if {$clamp_safe eq "" || $safe > $clamp_safe} { set clamp_safe $safe }
    }
    lappend safe_rows $c $text
}
if {$failed || $clamp_open} {
    set safe_text "not known at every corner (see the table below)"
} else {
    set safe_text "$clamp_safe us, the slowest of the five corners' below"
}

set gen "generated by scripts/por_sweep.tcl (make por-sweep); do not edit"
file mkdir doc/records
set csv {}
foreach r $ramps {
    foreach c $corners {
        set row [list $c $r]
        foreach n $names {
            if {[info exists fig($c,$r)] && [dict exists $fig($c,$r) $n]} {
                lappend row [dict get $fig($c,$r) $n]
            } else {
                lappend row failed
            }
        }
        lappend csv $row
    }
}
record_tables::csv_write doc/records/por_transistors.csv \
    "$gen. signoff sim signoff/lois.toml por --samples 0 --at ramp_us=..., extracted leaves" \
    [concat corner ramp_us $names] $csv

set f [open doc/por_sweep.md w]
puts $f "# Power-on ramp swept in rise time on transistors"
puts $f ""
puts $f "Generated by `make por-sweep` (scripts/por_sweep.tcl); do not edit. The por bench"
puts $f "(benches/por.sp: 0 to 1.32 V in ramp_us through 10 Ohm into 100 pF, then 10 us held, every"
puts $f "node from 0 V) at the five corners, no mismatch, on transistors with the leaves extracted"
puts $f "(signoff/lois.toml simulates build/merged/lois_<cell>.spice for every leaf). Runs, in order:"
puts $f ""
foreach cmd $cmds { puts $f "- `[join $cmd { }]`" }
puts $f ""
puts $f "The sweep runs 100 and 10 us and a 1-2-5 series from 5 us down to 100 ns at every corner, then"
puts $f "goes on below 100 ns, one ramp a call, until every corner's BigFET current has passed $limit_ua uA"
puts $f "(the por_peak limit) at some ramp: $stop_reason."
puts $f ""
puts $f "**Fastest safe rise time** (the BigFET's current at or below $limit_ua uA at that ramp and at"
puts $f "every slower one of the sweep) of the clamp: $safe_text."
puts $f ""
record_tables::md_table $f {corner {fastest safe rise time}} "" [lmap {c text} $safe_rows {list $c $text}]
puts $f ""
puts $f "id_peak_ua is the BigFET's drain current, iclamp_peak_ua the whole clamp's current drawn from vdd"
puts $f "(the BigFET's drain and the trigger's supply terminal), g_peak_v and trig_peak_v the peaks of the"
puts $f "BigFET's gate and of trig; each is the largest value over the ramp and the 10 us after it."
puts $f "The same figures are in doc/records/por_transistors.csv."
set heads {
    id_peak_ua     "BigFET peak drain current (uA); over $limit_ua uA in bold"
    iclamp_peak_ua "Whole clamp's peak current from vdd (uA)"
    g_peak_v       "Peak of g, the BigFET's gate (V)"
    trig_peak_v    "Peak of trig (V)"
}
foreach {n head} $heads {
    puts $f ""
    puts $f "## [subst $head]"
    puts $f ""
    set rows {}
    foreach r $ramps {
        set cells {}
        foreach c $corners {
            if {[info exists fig($c,$r)] && [dict exists $fig($c,$r) $n] \
                    && [string is double -strict [dict get $fig($c,$r) $n]]} {
                set v [dict get $fig($c,$r) $n]
                set cell [record_tables::sig4 $v]
                if {$n eq "id_peak_ua" && $v > $limit_ua} { set cell "**$cell**" }
            } else {
                set cell "run failed: no figures"
            }
            lappend cells $cell
        }
        lappend rows [concat [list $r] $cells]
    }
    record_tables::md_table $f [concat {{ramp (us)}} $corners] -[string repeat r [llength $corners]] $rows
}
close $f
puts "por_sweep.tcl: wrote doc/por_sweep.md and doc/records/por_transistors.csv"
puts "por_sweep.tcl: ramps [join $ramps {, }] us; fastest safe rise time: $safe_text"
foreach {c text} $safe_rows { puts "por_sweep.tcl: $c: $text" }
if {$failed} { puts stderr "por_sweep.tcl: $stop_reason"; exit 1 }
