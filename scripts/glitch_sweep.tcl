#!/usr/bin/env tclsh
# `make glitch-sweep GLITCH=LABEL`: the supply glitch (benches/glitch.sp) swept in height at all five
# corners, no mismatch, recorded for one circuit under LABEL, failures too.
#   tclsh scripts/glitch_sweep.tcl LABEL
# Runs `signoff sim signoff/lois.toml glitch --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0
# --at glitch_v=0.5,0.6,...,2.0 -j 4 --out build/signoff/lois.sim.glitch.sweep` (the view: the
# extracted leaves, build/merged/lois_<cell>.spice) and writes, from its lines "glitch CORNER
# glitch_v=X: name=value, ...", doc/records/glitch_LABEL.csv: at each corner and height the rail's
# lowest value (rail_min_v), the BigFET's time above 1 mA (ton_ns), its current 1 us after the
# glitch's end (id_after_ua) and g's peak (g_max_v). A point fails when the rail falls under 1.08 V
# or the BigFET draws over 100 uA 1 us after the glitch (rows glitch_sag, glitch_sag_tall and
# glitch_after hold 1.0 and 1.5 V to these). Then doc/glitch_sweep.md and doc/plots/glitch_sweep.png
# are written from every doc/records/glitch_*.csv there, so that two circuits stand side by side:
# `landed` (the latch holds the BigFET on until the RC times out) first, then the others by name.
# A run that prints no figures is written down as failed and makes the target fail; so does a
# record that cannot be read or a plot that is not drawn.

namespace eval glitch {
    variable corners {tt ss_hot ss_cold ff_hot ff_cold}
    variable heights {}
    for {set i 5} {$i <= 20} {incr i} { lappend heights [format %.1f [expr {$i / 10.0}]] }
    variable names {rail_min_v ton_ns id_after_ua g_max_v}
    variable columns [concat corner glitch_v $names]
    variable rail_min 1.08      ;# V, the specification's lowest supply (R39)
    variable after_max 100      ;# uA, the BigFET 1 us after the glitch's end
    variable out_dir build/signoff/lois.sim.glitch.sweep
    variable about {
        landed   "the landed circuit: its latch holds the BigFET on until the RC times out"
        redesign "the redesigned circuit"
    }
}

proc glitch::command {} {
    variable corners; variable heights; variable out_dir
    return [list signoff sim signoff/lois.toml glitch --corner [join $corners ,] --samples 0 \
                --at glitch_v=[join $heights ,] -j 4 --out $out_dir]
}

# The figures of signoff's lines "glitch CORNER glitch_v=X: name=value, ..." as a dict
# "CORNER HEIGHT" -> {name value ...}, HEIGHT as in the sweep's list (signoff prints 1 as 1.0).
proc glitch::parse {out} {
    variable heights
    set fig {}
    foreach line [split $out \n] {
        if {![regexp {^glitch (\w+) glitch_v=([0-9.eE+-]+): (.*)$} $line -> c v figs]} continue
        if {![string is double -strict $v]} continue
        foreach h $heights {
            if {abs($v - $h) > 1e-9} continue
            foreach pair [split $figs ,] {
                if {[regexp {^\s*(\w+)=(\S+)$} $pair -> n x]} { dict set fig [list $c $h] $n $x }
            }
        }
    }
    return $fig
}

# The CSV's rows from the parsed figures: every corner and height, "failed" where a figure is not
# there as a number. Returns {rows failed}, failed 1 when any cell failed.
proc glitch::csv_rows {fig} {
    variable corners; variable heights; variable names
    set rows {}; set failed 0
    foreach c $corners {
        foreach h $heights {
            set row [list $c $h]
            foreach n $names {
                set x failed
                if {[dict exists $fig [list $c $h] $n]} { set x [dict get $fig [list $c $h] $n] }
                if {![string is double -strict $x]} { set x failed; set failed 1 }
                lappend row $x
            }
            lappend rows $row
        }
    }
    return [list $rows $failed]
}

# A record read back: its dict (comment, columns, rows) with every column there and every cell a
# number or "failed"; an error names the file otherwise.
proc glitch::read_record {path} {
    variable columns; variable corners
    set t [record_tables::csv_read $path]
    foreach col $columns {
        if {$col ni [dict get $t columns]} { error "$path: no column $col" }
    }
    set n 2
    foreach r [dict get $t rows] {
        incr n
        if {[dict get $r corner] ni $corners} { error "$path: row $n: corner '[dict get $r corner]'" }
        if {![string is double -strict [dict get $r glitch_v]]} {
            error "$path: row $n: glitch_v '[dict get $r glitch_v]' is not a number"
        }
        foreach col [lrange $columns 2 end] {
            set x [dict get $r $col]
            if {$x ne "failed" && ![string is double -strict $x]} {
                error "$path: row $n: $col '$x' is neither a number nor failed"
            }
        }
    }
    return $t
}

# Why the point fails ("" when it does not): the rail under rail_min, the BigFET over after_max
# (a figure that failed counts for neither).
proc glitch::why {row} {
    variable rail_min; variable after_max
    set why {}
    set rail [dict get $row rail_min_v]; set after [dict get $row id_after_ua]
    if {[string is double -strict $rail] && $rail < $rail_min} {
        lappend why "the rail falls to [record_tables::sig4 $rail] V"
    }
    if {[string is double -strict $after] && $after > $after_max} {
        lappend why "the BigFET draws [record_tables::sig4 $after] uA 1 us after the glitch"
    }
    return [join $why " and "]
}

# The corner's smallest failing height over the record's rows, in whatever order they stand:
# {fail HEIGHT WHY}, {none TOP} (no height up to TOP fails) or {unknown HEIGHT} (the run at
# HEIGHT, below any failing one, gave no figures).
proc glitch::first_fail {rows corner} {
    set mine {}
    foreach r $rows {
        if {[dict get $r corner] eq $corner} { lappend mine [list [dict get $r glitch_v] $r] }
    }
    if {![llength $mine]} { return [list unknown ""] }
    set mine [lsort -real -index 0 $mine]
    foreach pair $mine {
        lassign $pair h r
        if {"failed" in [list [dict get $r rail_min_v] [dict get $r id_after_ua]]} { return [list unknown $h] }
        set why [why $r]
        if {$why ne ""} { return [list fail $h $why] }
    }
    return [list none [lindex $mine end 0]]
}

proc glitch::first_fail_text {result} {
    lassign $result kind h why
    switch -- $kind {
        fail    { return "$h V: $why" }
        none    { return "none up to $h V" }
        default {
            if {$h eq ""} { return "not known: no point at this corner" }
            return "not known: the run at $h V gave no figures"
        }
    }
}

# The records' labels, landed first, then the others by name.
proc glitch::ordered {labels} {
    set rest [lsort [lsearch -all -inline -not -exact $labels landed]]
    if {"landed" in $labels} { return [concat landed $rest] }
    return $rest
}

# doc/glitch_sweep.md from the records {label path ...}.
proc glitch::write_md {path records} {
    variable corners; variable rail_min; variable after_max; variable about
    set tables {}
    foreach label [ordered [dict keys $records]] {
        dict set tables $label [read_record [dict get $records $label]]
    }
    set f [open $path w]
    puts $f "# Supply glitch swept in height on transistors"
    puts $f ""
    puts $f "Generated by `make glitch-sweep GLITCH=LABEL` (scripts/glitch_sweep.tcl) from every"
    puts $f "doc/records/glitch_LABEL.csv; do not edit. Bench benches/glitch.sp: the rail ramped to 1.32 V"
    puts $f "through 10 Ohm into 100 pF; at 40 us the source rises by glitch_v (1 ns edges) for 100 ns."
    puts $f "At the five corners, no mismatch, on transistors with the leaves extracted (signoff/lois.toml"
    puts $f "simulates build/merged/lois_<cell>.spice for every leaf). A point fails when the rail's lowest"
    puts $f "value from the glitch's start to 10 us after its end (rail_min_v) is under $rail_min V, or the"
    puts $f "BigFET's drain current 1 us after the glitch's end (id_after_ua) is over $after_max uA; rows"
    puts $f "glitch_sag and glitch_sag_tall hold the first at 1.0 and 1.5 V, glitch_after the second at"
    puts $f "both. ton_ns is the time the BigFET's drain current stands above 1 mA. All four figures, with"
    puts $f "g's peak (g_max_v), are in the CSV of each circuit; doc/plots/glitch_sweep.png draws rail_min_v."
    foreach label [dict keys $tables] {
        set t [dict get $tables $label]
        set rows [dict get $t rows]
        set heights [lsort -real -unique [lmap r $rows {dict get $r glitch_v}]]
        set at {}
        foreach r $rows { dict set at [list [dict get $r corner] [dict get $r glitch_v]] $r }
        puts $f ""
        puts $f "## $label"
        puts $f ""
        if {[dict exists $about $label]} { puts $f "[string toupper [dict get $about $label] 0 0]." }
        puts $f "Record doc/records/glitch_$label.csv: [dict get $t comment]."
        puts $f ""
        puts $f "**Smallest failing glitch** at each corner:"
        puts $f ""
        record_tables::md_table $f {corner {smallest failing glitch height}} "" \
            [lmap c $corners {list $c [first_fail_text [first_fail $rows $c]]}]
        foreach {n head} [list \
                rail_min_v  "The rail's lowest value (V); a failing point in bold" \
                id_after_ua "The BigFET's drain current 1 us after the glitch (uA); over $after_max uA in bold" \
                ton_ns      "The BigFET's time above 1 mA (ns)"] {
            puts $f ""
            puts $f "### $head"
            puts $f ""
            set md {}
            foreach h $heights {
                set cells [list $h]
                foreach c $corners {
                    if {![dict exists $at [list $c $h]]} { lappend cells "no point"; continue }
                    set r [dict get $at [list $c $h]]
                    set x [dict get $r $n]
                    if {$x eq "failed"} { lappend cells "run failed"; continue }
                    set cell [record_tables::sig4 $x]
                    switch -- $n {
                        rail_min_v  { set bold [expr {[why $r] ne ""}] }
                        id_after_ua { set bold [expr {$x > $after_max}] }
                        default     { set bold 0 }
                    }
                    if {$bold} { set cell "**$cell**" }
                    lappend cells $cell
                }
                lappend md $cells
            }
            record_tables::md_table $f [concat {{glitch (V)}} $corners] -[string repeat r [llength $corners]] $md
        }
    }
    close $f
}

proc glitch::main {argv} {
    variable columns; variable corners
    set root [file normalize [file join [file dirname [info script]] ..]]
    cd $root
    if {[llength $argv] != 1 || ![regexp {^[a-z][a-z0-9_]*$} [lindex $argv 0]]} {
        puts stderr "usage: tclsh scripts/glitch_sweep.tcl LABEL (lower case letters, digits, _)"
        exit 2
    }
    set label [lindex $argv 0]
    set cmd [command]
    puts ">>> [join $cmd { }]"
    catch {exec {*}$cmd 2>@1} out
    regsub {\nchild process exited abnormally$} $out {} out
    puts $out
    lassign [csv_rows [parse $out]] rows failed
    file mkdir doc/records doc/plots
    record_tables::csv_write doc/records/glitch_$label.csv \
        "generated by scripts/glitch_sweep.tcl (make glitch-sweep GLITCH=$label); do not edit. [join $cmd { }]; the view: signoff/lois.toml simulates the extracted leaves build/merged/lois_<cell>.spice" \
        $columns $rows
    set records {}
    foreach p [lsort [glob -nocomplain doc/records/glitch_*.csv]] {
        regexp {glitch_(.*)\.csv$} [file tail $p] -> l
        dict set records $l $p
    }
    write_md doc/glitch_sweep.md $records
    set csvs [lmap l [ordered [dict keys $records]] {dict get $records $l}]
    set plotted [expr {![catch {exec python3 scripts/plot_glitch.py doc/plots/glitch_sweep.png {*}$csvs 2>@1} pout]}]
    puts $pout
    puts "glitch_sweep.tcl: wrote doc/records/glitch_$label.csv and doc/glitch_sweep.md"
    set t [read_record doc/records/glitch_$label.csv]
    foreach c $corners {
        puts "glitch_sweep.tcl: $label $c: smallest failing glitch: [first_fail_text [first_fail [dict get $t rows] $c]]"
    }
    if {!$plotted} { puts stderr "glitch_sweep.tcl: the plot was not drawn"; exit 1 }
    if {$failed} { puts stderr "glitch_sweep.tcl: a run gave no figures"; exit 1 }
}

# run as a script; sourced (by the tests), it only defines the procs
source [file join [file dirname [info script]] record_tables.tcl]
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    glitch::main $argv
}
