# The record scripts' one writer of tables: the CSV files of doc/records/ and the markdown tables of
# doc/*.md, and the numbers in them. Sourced by scripts/hbm_kv.tcl, hbm_pre.tcl, por_sweep.tcl,
# records.tcl and glitch_sweep.tcl; tests/test_record_tables.py holds it to known tables.
#
#   record_tables::csv_write PATH COMMENT COLUMNS ROWS   "# COMMENT", the column line, a line a row
#   record_tables::csv_read PATH                         {comment .. columns {..} rows {dict ..}}
#   record_tables::md_table CHAN HEADER ALIGN ROWS       "| a | b |", "|---|---:|", a line a row
#   record_tables::sig4 X                                four significant digits, no exponent
#
# Each fails (a Tcl error) before it writes anything when a row has another number of cells than
# the header, or a cell would break the file's lines (a comma in a CSV cell, a | in a markdown
# cell, a line break in either); a folder that is missing or cannot be written fails as well.
namespace eval record_tables {}

# Every cell of ROWS checked against NCOLS columns and the characters BAD; WHAT names the file.
proc record_tables::check_rows {what ncols rows bad} {
    set n 0
    foreach row $rows {
        incr n
        if {[llength $row] != $ncols} {
            error "$what: row $n has [llength $row] cells, the header $ncols: $row"
        }
        foreach cell $row {
            if {[string first \n $cell] >= 0 || [string first $bad $cell] >= 0} {
                error "$what: row $n: the cell '$cell' holds a line break or '$bad'"
            }
        }
    }
}

# Writes a record CSV: a comment line "# COMMENT" (who generated it, from what), the column names,
# then ROWS (lists of cells, written as given; an empty cell stays empty).
proc record_tables::csv_write {path comment columns rows} {
    if {[string first \n $comment] >= 0} { error "$path: the comment is more than one line" }
    if {![llength $columns]} { error "$path: no columns" }
    check_rows $path [llength $columns] [list $columns] ,
    check_rows $path [llength $columns] $rows ,
    set dir [file dirname $path]
    if {![file isdirectory $dir]} { error "$path: no folder $dir" }
    set f [open $path w]
    puts $f "# $comment"
    puts $f [join $columns ,]
    foreach row $rows { puts $f [join $row ,] }
    close $f
}

# Reads a record CSV as csv_write writes it: comment lines ("#") and blank lines are passed over,
# the first other line names the columns. Returns a dict: comment (the first comment line without
# "# "), columns, and rows (a dict a row, column -> cell). A missing file, a row of another length
# than the header, or no row at all fails.
proc record_tables::csv_read {path} {
    if {![file isfile $path]} { error "$path: no such file" }
    set f [open $path]; set text [read $f]; close $f
    set comment ""; set columns {}; set rows {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string index $line 0] eq "#"} {
            if {$comment eq ""} { set comment [string trim [string range $line 1 end]] }
            continue
        }
        set cells [split $line ,]
        if {![llength $columns]} { set columns $cells; continue }
        if {[llength $cells] != [llength $columns]} {
            error "$path:$n: [llength $cells] cells, the header has [llength $columns]: $line"
        }
        set row {}
        foreach k $columns v $cells { dict set row $k $v }
        lappend rows $row
    }
    if {![llength $rows]} { error "$path: no rows" }
    return [dict create comment $comment columns $columns rows $rows]
}

# Writes a markdown table onto CHAN: the header line, the alignment line and a line a row. ALIGN
# has a letter a column: - (none, ---), l (:---), r (---:), c (:---:); "" is - for every column.
# Cells are written "| a | b |"; an empty cell of a row comes out as two spaces, an empty header
# cell (a column without a title) as one: "| |".
proc record_tables::md_table {chan header align rows} {
    set ncols [llength $header]
    if {!$ncols} { error "markdown table: no columns" }
    if {$align eq ""} { set align [string repeat - $ncols] }
    if {[string length $align] != $ncols} {
        error "markdown table: alignment '$align' for $ncols columns"
    }
    check_rows "markdown table" $ncols [list $header] |
    check_rows "markdown table" $ncols $rows |
    set rule |
    foreach a [split $align ""] {
        switch -- $a {
            - { append rule ---| }
            l { append rule :---| }
            r { append rule ---:| }
            c { append rule :---:| }
            default { error "markdown table: alignment letter '$a' (one of - l r c)" }
        }
    }
    set head |
    foreach h $header { append head [expr {$h eq "" ? " |" : " $h |"}] }
    puts $chan $head
    puts $chan $rule
    foreach row $rows { puts $chan "| [join $row { | }] |" }
}

# X with four significant digits and no exponent (12345.6 -> 12346, 0.0123456 -> 0.01235).
proc record_tables::sig4 {x} {
    if {![string is double -strict $x]} { error "sig4: '$x' is not a number" }
    if {$x == 0} { return 0 }
    set d [expr {3 - int(floor(log10(abs($x))))}]
    if {$d < 0} { set d 0 }
    return [format "%.${d}f" $x]
}
