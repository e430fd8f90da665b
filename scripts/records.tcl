#!/usr/bin/env tclsh
# `make records-model`: the Verilog-A model's long sweeps, recorded in doc/records.md and
# doc/records/model_{hbm,por}.csv, failures too, beside the transistor points that `make hbm-kv`
# and `make por-sweep` recorded in doc/records/hbm_transistors.csv and por_transistors.csv.
#   1. `signoff sim signoff/lois.toml model --corner <all five> --samples 0` fits the model at
#      every corner from the block benches (the leaves extracted) and leaves each corner's
#      parameters in build/signoff/lois.sim.model/spec/model/<corner>/model_hbm/.
#   2. HBM from 0.5 to 4 kV in 0.5 kV steps at every corner (benches/model_zap.sp), and power-on
#      ramps from 1 us to 1 ms, three a decade (benches/model_por.sp), on the model.
#   3. The model against the transistors at each transistor point. Before the power-on sweep
#      counts, the model must match the transistors at 1 and 10 us at every corner (R14): the
#      BigFET's peak drain current within a factor of MATCH_FACTOR. A corner that misses is
#      written down and makes the target fail; its sweep is still recorded, marked as such.
# A transistor point whose run failed ("failed" in its CSV, as hbm_kv.tcl and por_sweep.tcl write
# it) is written as failed wherever the model is set beside it (the tables, the CSVs, the plots),
# the other points go on, and the target ends with an error that names every failed point. Any
# other cell that is not a number, or a missing file, fails at once, before the long runs.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source scripts/record_tables.tcl

set corners {tt ss_hot ss_cold ff_hot ff_cold}
set kvs {0.5 1.0 1.5 2.0 2.5 3.0 3.5 4.0}
set ramps {1 2.15 4.64 10 21.5 46.4 100 215 464 1000}
set MATCH_FACTOR 2.0
set osdi [file join $root build model lois_clamp.osdi]
set simdir [file join $root build signoff lois.sim.model]
set failures {}

proc fail_now {msg} { puts stderr "records.tcl: $msg"; exit 1 }

# ---- transistor points (CSV with a comment line on top) -----------------------------
# Each row's corner and KEY (kv or ramp_us) must be there and KEY a number; each of FIELDS is a
# number or "failed" (the transistor run gave no figures). Returns the rows; every failed point is
# added to the failures, named by WHAT and UNIT.
proc read_csv {path key fields what unit} {
    global failures
    if {![file exists $path]} { fail_now "$path is missing: run make hbm-kv and make por-sweep" }
    if {[catch {record_tables::csv_read $path} table]} { fail_now $table }
    set rows [dict get $table rows]
    set n 0
    foreach r $rows {
        incr n
        foreach col [concat corner $key $fields] {
            if {![dict exists $r $col]} { fail_now "$path: no column $col" }
        }
        if {![string is double -strict [dict get $r $key]]} {
            fail_now "$path: row $n: $key = '[dict get $r $key]' is not a number"
        }
        set bad {}
        foreach col $fields {
            set v [dict get $r $col]
            if {$v eq "failed"} {
                lappend bad $col
            } elseif {![string is double -strict $v]} {
                fail_now "$path: row $n: $col = '$v' is neither a number nor failed"
            }
        }
        if {[llength $bad]} {
            lappend failures "$what at [dict get $r corner], [dict get $r $key] $unit: the transistor run failed ([join $bad {, }] failed in $path), so the model is not compared there"
        }
    }
    return $rows
}
set hbm_tr [read_csv doc/records/hbm_transistors.csv kv peak_v "transistor zap" kV]
set por_tr [read_csv doc/records/por_transistors.csv ramp_us id_peak_ua "transistor power-on" us]
# The transistors' FIELD at CORNER and KEY = KEYVAL: a number, "failed", or "" where none was run.
proc tr_point {rows key keyval corner field} {
    foreach r $rows {
        if {[dict get $r corner] eq $corner && abs([dict get $r $key] - $keyval) < 1e-6 * max(1.0, $keyval)} {
            return [dict get $r $field]
        }
    }
    return ""
}

# ---- 1. the fit at every corner -----------------------------------------------------
set cmd [list signoff sim signoff/lois.toml model --corner [join $corners ,] --samples 0]
set rc [catch {exec {*}$cmd 2>@1} out]
regsub {\nchild process exited abnormally$} $out {} out
puts $out
set agree {}
foreach c $corners {
    if {![regexp -line "^model $c: .*hbm_err_pct=(\\S+?)," $out -> e]} {
        fail_now "the model bench gave no figures at $c (see its output above)"
    }
    dict set agree $c $e
}

# ---- 2. the sweeps on the model -------------------------------------------------------
if {![file exists $osdi]} { fail_now "$osdi is not built (make model)" }
set env(SPICE_USERINIT_DIR) [file join $simdir spice]
proc run_model {corner deck param value} {
    global simdir osdi
    set dir [file join $simdir spec model $corner model_hbm]
    if {![file exists [file join $dir lois_clamp_params.inc]]} { fail_now "no fitted parameters at $corner" }
    set f [open benches/$deck.sp]; set lines [split [read $f] \n]; close $f
    set body [join [lrange $lines 1 end] \n]
    set n [regsub -line "^\\.param $param = \\S+\$" $body ".param $param = $value" body]
    if {$n != 1} { fail_now "benches/$deck.sp has no .param $param line" }
    regsub -line {^\.control$} $body ".control\npre_osdi $osdi" body
    set name "${deck}_${param}_$value"
    set f [open [file join $dir $name.sp] w]
    puts $f "[lindex $lines 0]\n.include ../header.spice\n$body"
    close $f
    set cwd [pwd]; cd $dir
    set rc [catch {exec ngspice -b $name.sp 2>@1} log]
    cd $cwd
    set f [open [file join $dir $name.log] w]; puts $f $log; close $f
    set figs {}
    if {$rc || [regexp -line {^\s*(Error|error:)|Timestep too small|unrecognized parameter} $log]} {
        return $figs
    }
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> k v] && [string is double -strict $v]} {
            dict set figs $k $v
        }
    }
    return $figs
}

# 1 when FIGS holds every one of KEYS
proc has_all {figs keys} {
    foreach k $keys { if {![dict exists $figs $k]} { return 0 } }
    return 1
}

set hbm_rows {}; set por_rows {}
set hbm_md {}; set por_md {}; set match_md {}
foreach c $corners {
    foreach kv $kvs {
        set figs [run_model $c model_zap hbm_kv $kv]
        set tr [tr_point $hbm_tr kv $kv $c peak_v]
        set tr_md [expr {$tr eq "" ? "" : $tr eq "failed" ? "**run failed**" : [format "%.3f V" $tr]}]
        if {![has_all $figs {peak_v clamp_a on_ns}]} {
            lappend failures "model zap at $c, $kv kV: no figures"
            lappend hbm_md [list $c $kv "run failed" $tr_md "" ""]
            continue
        }
        set pk [dict get $figs peak_v]
        set diff ""
        if {$tr eq "failed"} {
            set diff "not compared: the transistor run failed"
        } elseif {$tr ne ""} {
            set diff [format "%+.1f %%" [expr {100.0 * ($pk - $tr) / $tr}]]
        }
        lappend hbm_rows [list $c $kv [format %.4f $pk] [format %.4f [dict get $figs clamp_a]] \
                              [format %.1f [dict get $figs on_ns]] $tr]
        lappend hbm_md [list $c $kv [format "%.3f V%s" $pk [expr {$pk > 3.3 ? " **over 3.3 V**" : ""}]] \
                            $tr_md $diff [format "%.0f ns" [dict get $figs on_ns]]]
    }
    set matched 1
    foreach r $ramps {
        set figs [run_model $c model_por ramp_us $r]
        set tr [tr_point $por_tr ramp_us $r $c id_peak_ua]
        set tr_md [expr {$tr eq "" ? "" : $tr eq "failed" ? "**run failed**" : [format "%.3g uA" $tr]}]
        if {![has_all $figs {id_peak_ua iclamp_peak_ua g_peak_v trig_peak_v}]} {
            lappend failures "model power-on at $c, $r us: no figures"
            lappend por_md [list $c $r "run failed" $tr_md "" ""]
            if {$r == 1 || $r == 10} {
                set matched 0
                lappend match_md [list $c $r "run failed" $tr_md "" "**not compared**: the model run failed"]
            }
            continue
        }
        set id [dict get $figs id_peak_ua]
        set ratio ""
        if {$tr eq "failed"} {
            set ratio "not compared: the transistor run failed"
        } elseif {$tr ne "" && $tr > 0} {
            set ratio [format "%.2f" [expr {double($id) / $tr}]]
        }
        if {$r == 1 || $r == 10} {
            if {$tr eq "failed"} {
                set ok 0; set why "**not compared**: the transistor run failed"
            } elseif {$ratio eq ""} {
                set ok 0; set why "no transistor point"
            } else {
                set ok [expr {$ratio <= $MATCH_FACTOR && $ratio >= 1.0 / $MATCH_FACTOR}]
                set why [expr {$ok ? "matches" : "**misses**"}]
            }
            if {!$ok} { set matched 0 }
            lappend match_md [list $c $r [format "%.3g uA" $id] $tr_md $ratio $why]
        }
        lappend por_rows [list $c $r [format %.5g $id] [format %.5g [dict get $figs iclamp_peak_ua]] \
                              [format %.4f [dict get $figs g_peak_v]] [format %.4f [dict get $figs trig_peak_v]] $tr]
        lappend por_md [list $c $r [format "%.3g uA%s" $id [expr {$id > 100 ? " **over 100 uA**" : ""}]] \
                            $tr_md $ratio [format "%.3f V" [dict get $figs g_peak_v]]]
    }
    if {!$matched} { lappend failures "power-on at $c: the model is not shown to match the transistors at 1 and 10 us, so its sweep there is not a record of the clamp" }
}

# ---- 3. records -------------------------------------------------------------------
file mkdir doc/records
record_tables::csv_write doc/records/model_hbm.csv \
    "generated by scripts/records.tcl (make records-model): HBM on the Verilog-A model; transistor_peak_v from doc/records/hbm_transistors.csv" \
    {corner kv peak_v clamp_a on_ns transistor_peak_v} $hbm_rows
record_tables::csv_write doc/records/model_por.csv \
    "generated by scripts/records.tcl (make records-model): power-on ramps to 1.32 V on the Verilog-A model; transistor_id_peak_ua from doc/records/por_transistors.csv" \
    {corner ramp_us id_peak_ua iclamp_peak_ua g_peak_v trig_peak_v transistor_id_peak_ua} $por_rows

set f [open doc/records.md w]
puts $f "# Records on the Verilog-A model"
puts $f ""
puts $f "Generated by `make records-model` (scripts/records.tcl); do not edit. The model"
puts $f "(model/lois_clamp.va) is fitted at each corner by `[join $cmd { }]`, whose block benches"
puts $f "simulate the leaves extracted (build/merged/). Each sweep point is one ngspice run of"
puts $f "benches/model_zap.sp or benches/model_por.sp with that corner's parameters. Transistor points"
puts $f "come from `make hbm-kv` and `make por-sweep` (doc/hbm_kv.md, doc/por_sweep.md), the leaves"
puts $f "extracted. Figures marked model are the model's; transistor figures are the extracted clamp's."
puts $f ""
puts $f "## The model against the transistors at 2 kV (row model_agree)"
puts $f ""
record_tables::md_table $f {corner hbm_err_pct} "" [lmap c $corners {list $c [format "%.2f %%" [dict get $agree $c]]}]
puts $f ""
puts $f "## HBM from 0.5 to 4 kV"
puts $f ""
puts $f "Peak rail voltage (limit 3.3 V at 2 kV; the other charges are records, not rows)."
puts $f ""
record_tables::md_table $f {corner kV {model peak} {transistor peak} {model - transistor} {model on-time}} \
    "" $hbm_md
puts $f ""
puts $f "## Power-on ramps to 1.32 V from 1 us to 1 ms"
puts $f ""
puts $f "The model matches the transistors at 1 and 10 us first (R14): the BigFET's peak drain current"
puts $f "within a factor of $MATCH_FACTOR at every corner."
puts $f ""
record_tables::md_table $f {corner {ramp (us)} model transistors {model / transistors} {}} "" $match_md
puts $f ""
puts $f "Peak BigFET drain current (limit 100 uA for the 10 us ramp; the others are records)."
puts $f ""
record_tables::md_table $f {corner {ramp (us)} model transistors {model / transistors} {model g peak}} \
    "" $por_md
puts $f ""
puts $f "## Failures"
puts $f ""
if {[llength $failures]} {
    foreach x $failures { puts $f "- $x" }
} else {
    puts $f "None: every run gave its figures and the model matched at 1 and 10 us at every corner."
}
close $f
puts "records.tcl: wrote doc/records.md, doc/records/model_hbm.csv, doc/records/model_por.csv"
# the datasheet's two plots of the records
if {[catch {exec python3 scripts/plot_records.py doc/records/model_hbm.csv doc/records/hbm_transistors.csv \
                doc/records/model_por.csv doc/records/por_transistors.csv doc/plots 2>@1} out]} {
    puts stderr $out
    lappend failures "the plots of the records were not drawn"
} else {
    puts $out
}
if {[llength $failures]} {
    foreach x $failures { puts stderr "records.tcl: $x" }
    exit 1
}
