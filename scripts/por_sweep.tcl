#!/usr/bin/env tclsh
# `make por-sweep`: the power-on ramp (benches/por.sp) swept in rise time at all five corners, no
# mismatch, recorded in doc/por_sweep.md and doc/records/por_transistors.csv, failures too.
# Runs `signoff sim signoff/lois.toml por --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0
# --at ramp_us=100,10,1 -j 4`, then the same at one faster ramp a call (0.5, 0.2, 0.1, 0.05 ... us,
# a 1-2-5 series down to 1 ns) until at least one corner's BigFET current (id_peak_ua) passes
# 100 uA, the por_peak limit. Where a corner passes it already at 10 or 1 us, the 1-2-5 ramps
# between (5 and 2 us, or 50 and 20 us) run too. The fastest safe rise time is the shortest ramp of the sweep at which
# every corner stays at or below 100 uA, every slower ramp of the sweep too. The view is what
# signoff/lois.toml simulates: the extracted netlist of every leaf that has a layout there.
# A run that prints no figures is written down as failed and makes the target fail.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set corners {tt ss_hot ss_cold ff_hot ff_cold}
set limit_ua 100
set slow {100 10 1}
set fast {0.5 0.2 0.1 0.05 0.02 0.01 0.005 0.002 0.001}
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

# 1 when every figure of every corner is there for the ramp
proc complete {ramp} {
    global corners names fig
    foreach c $corners {
        if {![info exists fig($c,$ramp)]} { return 0 }
        foreach n $names {
            if {![dict exists $fig($c,$ramp) $n] || ![string is double -strict [dict get $fig($c,$ramp) $n]]} {
                return 0
            }
        }
    }
    return 1
}

# 1 when some corner's BigFET current passes the limit at the ramp
proc over {ramp} {
    global corners fig limit_ua
    foreach c $corners {
        if {[dict get $fig($c,$ramp) id_peak_ua] > $limit_ua} { return 1 }
    }
    return 0
}

set cmds {}
set ramps {}
set failed 0
set stop_reason ""
lassign [sweep $slow] cmd out
lappend cmds $cmd
collect $out $slow
set ramps $slow
# where a corner passes the limit already at 10 or 1 us, the 1-2-5 ramps between the last safe one
# and it (5 and 2 us, or 50 and 20 us) in one more call, so that the safe rise time is known closer
set last_safe ""
foreach r $slow {
    if {![complete $r]} {
        set failed 1
        set stop_reason "the run at $r us gave no figures at some corner"
        break
    }
    if {[over $r]} {
        if {$last_safe ne ""} {
            set mid {}
            foreach v {50 20 5 2} {
                if {$v < $last_safe && $v > $r} { lappend mid $v }
            }
            lassign [sweep $mid] cmd out
            lappend cmds $cmd
            collect $out $mid
            lappend ramps {*}$mid
        }
        break
    }
    set last_safe $r
}
if {!$failed} {
    foreach r $fast {
        lassign [sweep [list $r]] cmd out
        lappend cmds $cmd
        collect $out [list $r]
        lappend ramps $r
        if {![complete $r]} {
            set failed 1
            set stop_reason "the run at $r us gave no figures at some corner"
            break
        }
        if {[over $r]} {
            set stop_reason "at $r us a corner's BigFET current passes $limit_ua uA"
            break
        }
    }
}
if {$stop_reason eq ""} {
    set stop_reason "the series ends at [lindex $fast end] us with every corner at or below $limit_ua uA"
}
set ramps [lsort -real -decreasing $ramps]

# the fastest safe rise time: the ramp before the first that is over the limit or failed
set safe ""
set first_bad ""
foreach r $ramps {
    if {![complete $r] || [over $r]} { set first_bad $r; break }
    set safe $r
}
if {$failed} {
    set safe_text "not known: $stop_reason"
} elseif {$safe eq ""} {
    set safe_text "none: already at $first_bad us a corner's BigFET current passes $limit_ua uA"
} elseif {$first_bad eq ""} {
    set safe_text "$safe us or faster: the sweep ends there with every corner at or below $limit_ua uA"
} else {
    set safe_text "$safe us (at $first_bad us a corner passes $limit_ua uA)"
}

# four significant digits, without an exponent
proc sig4 {x} {
    if {$x == 0} { return 0 }
    set d [expr {3 - int(floor(log10(abs($x))))}]
    if {$d < 0} { set d 0 }
    return [format "%.${d}f" $x]
}

set gen "generated by scripts/por_sweep.tcl (make por-sweep); do not edit"
file mkdir doc/records
set f [open doc/records/por_transistors.csv w]
puts $f "# $gen. signoff sim signoff/lois.toml por --samples 0 --at ramp_us=..., extracted leaves"
puts $f "corner,ramp_us,[join $names ,]"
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
        puts $f [join $row ,]
    }
}
close $f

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
puts $f "The sweep runs 100, 10 and 1 us (and the 1-2-5 ramps between the last of them that is safe and"
puts $f "the first that is not), then goes down from 1 us in a 1-2-5 series and stops at the first ramp at"
puts $f "which a corner's BigFET current passes $limit_ua uA (the por_peak limit):"
puts $f "$stop_reason."
puts $f ""
puts $f "**Fastest safe rise time** (every corner's BigFET current at or below $limit_ua uA, at that ramp"
puts $f "and every slower one of the sweep): $safe_text."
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
    puts $f "| ramp (us) | [join $corners { | }] |"
    puts $f "|---[string repeat |---: [llength $corners]]|"
    foreach r $ramps {
        set cells {}
        foreach c $corners {
            if {[info exists fig($c,$r)] && [dict exists $fig($c,$r) $n] \
                    && [string is double -strict [dict get $fig($c,$r) $n]]} {
                set v [dict get $fig($c,$r) $n]
                set cell [sig4 $v]
                if {$n eq "id_peak_ua" && $v > $limit_ua} { set cell "**$cell**" }
            } else {
                set cell "run failed: no figures"
            }
            lappend cells $cell
        }
        puts $f "| $r | [join $cells { | }] |"
    }
}
close $f
puts "por_sweep.tcl: wrote doc/por_sweep.md and doc/records/por_transistors.csv"
puts "por_sweep.tcl: ramps [join $ramps {, }] us; fastest safe rise time: $safe_text"
if {$failed} { puts stderr "por_sweep.tcl: $stop_reason"; exit 1 }
