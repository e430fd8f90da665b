# lois_drv: the BigFET's gate driver (ports vdd b g vss), drawn in Magic.
# Run by scripts/layout.tcl from the project's root; writes build/gds/lois_drv.gds.
#
# Floorplan (um, cell origin at the lower left):
#   top:    MPD, 80 fingers of 10 um in one row, in a 1 um ntap ring (vdd)
#   bottom: MND, 10 fingers of 10 um, under MPD's right end | RG, 30 segments | g trunk
# Each device's drain and source strips are strapped by Metal2 buses across its fingers:
# the drain bus (g) in the upper half of the fingers, the source bus in the lower half.
# Both drain buses run right into a 4 um Metal2 trunk, g's exit to the BigFET.

drc off
load lois_drv -force
box 0 0 0 0

# Draw a kit device and put its origin (the generator's centre) at x y.
proc dev {name gen x y args} {
    box 0 0 0 0
    eval [list magic::gencell sg13g2::$gen $name] $args
    select cell $name
    set def [instance list celldef]
    delete
    box $x $y $x $y
    getcell $def child 0 0 parent $x $y
    identify $name
}
proc r {layer x1 y1 x2 y2} { box $x1 $y1 $x2 $y2; paint $layer }
proc pin {name n layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $n
    select clear
}

# ---- placement -------------------------------------------------------------------
set xP 36.0          ;# MPD centre; its ntap ring from x 1.2 to 70.8
set yP 21.61         ;# ring 14.81 .. 28.31
set xN 66.0          ;# MND centre: its p+ ring's right edge under MPD's ring's right edge
set yN 7.0           ;# p+ ring top 1.3 um below MPD's n-well
set xR 86.96         ;# RG centre: its first segment 1 um right of MPD's n-well
set yR 13.5
set xT0 102.6        ;# g trunk, 4 um wide, 1.4 um right of RG's last segment
set xT1 106.6

# Drain and source strips on Metal1 only; gate contacts with via1 and Metal2: MPD's below,
# MND's at both ends (one end only puts the p+ ring 0.22 um from the gate, pSD.j1).
dev mpd sg13_hv_pmos $xP $yP w 10 l 0.45 nf 80 viasrc 0 viadrn 0 guard 0 topc 0 botc 1
dev mnd sg13_hv_nmos $xN $yN w 10 l 0.45 nf 10 viasrc 0 viadrn 0 guard 1 topc 1 botc 1
# RG 600 um: 30 straight segments of 20 um in series. No guard ring: its contacts would sit
# inside the EXTBlock that covers the cell's pSD (Rppd.c).
dev rg rppd $xR $yR w 0.5 l 20 nx 30 bar 0 vias 0 guard 0

# ---- MPD's ntap ring (vdd), 1 um wide --------------------------------------------
set x0 [expr {$xP - 34.8}]; set x1 [expr {$xP + 34.8}]
set y0 [expr {$yP - 6.8}];  set y1 [expr {$yP + 6.7}]
foreach {a b} [list $x0 [expr {$x0 + 1}] [expr {$x1 - 1}] $x1] {
    r hvnsubdiff $a $y0 $b $y1
    r hvnsubdiffcont [expr {$a + 0.1}] [expr {$y0 + 0.1}] [expr {$b - 0.1}] [expr {$y1 - 0.1}]
}
foreach {a b} [list $y0 [expr {$y0 + 1}] [expr {$y1 - 1}] $y1] {
    r hvnsubdiff $x0 $a $x1 $b
    r hvnsubdiffcont [expr {$x0 + 0.1}] [expr {$a + 0.1}] [expr {$x1 - 0.1}] [expr {$b - 0.1}]
}
r nwell [expr {$x0 - 0.7}] [expr {$y0 - 0.7}] [expr {$x1 + 0.7}] [expr {$y1 + 0.7}]  ;# NW.e1

# ---- MPD: drains (even strips) to g, sources (odd strips) to vdd -------------------
set gy0 [expr {$yP + 1.0}]; set gy1 [expr {$yP + 4.6}]     ;# drain bus
set sy0 [expr {$yP - 4.4}]; set sy1 [expr {$yP - 0.8}]     ;# source bus
for {set k 0} {$k <= 80} {incr k} {
    set x [expr {$xP + ($k - 40) * 0.83}]
    if {$k % 2 == 0} {
        r via1 [expr {$x - 0.1}] [expr {$gy0 + 0.1}] [expr {$x + 0.1}] [expr {$gy1 - 0.1}]
    } else {
        r via1 [expr {$x - 0.1}] [expr {$sy0 + 0.1}] [expr {$x + 0.1}] [expr {$sy1 - 0.1}]
    }
}
r metal2 [expr {$xP - 33.4}] $gy0 $xT1 $gy1
r metal2 [expr {$x0 + 0.1}] $sy0 [expr {$x1 - 0.1}] $sy1
# the source bus onto the ring's left and right bars
foreach a [list [expr {$x0 + 0.2}] [expr {$x1 - 0.8}]] {
    r via1 $a [expr {$sy0 + 0.1}] [expr {$a + 0.6}] [expr {$sy1 - 0.1}]
}
# gates: one Metal2 bar along the contacts
r metal2 [expr {$xP - 33.0}] [expr {$yP - 5.27}] [expr {$xP + 33.0}] [expr {$yP - 4.98}]

# ---- MND: drains (even strips) to g, sources (odd strips) to vss -------------------
set ny0 [expr {$yN + 0.8}]; set ny1 [expr {$yN + 4.4}]     ;# drain bus
set vy0 [expr {$yN - 4.4}]; set vy1 [expr {$yN - 0.8}]     ;# source bus
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {$xN + ($k - 5) * 0.83}]
    if {$k % 2 == 0} {
        r via1 [expr {$x - 0.1}] [expr {$ny0 + 0.1}] [expr {$x + 0.1}] [expr {$ny1 - 0.1}]
    } else {
        r via1 [expr {$x - 0.1}] [expr {$vy0 + 0.1}] [expr {$x + 0.1}] [expr {$vy1 - 0.1}]
    }
}
r metal2 [expr {$xN - 4.3}] $ny0 $xT1 $ny1
# source bus: left out to the vss pin, and onto the p+ ring's left side (Metal1 widened there)
r metal2 55.0 $vy0 [expr {$xN + 4.3}] $vy1
r metal1 [expr {$xN - 5.1}] $vy0 [expr {$xN - 4.58}] $vy1
r via1 [expr {$xN - 5.0}] [expr {$vy0 + 0.1}] [expr {$xN - 4.68}] [expr {$vy1 - 0.1}]
# gates: Metal2 bars along both contact rows are MND's; b joins MND's top bar to MPD's bar
r metal2 [expr {$xN - 4.3}] [expr {$yN + 5.075}] [expr {$xN + 4.3}] [expr {$yN + 5.365}]
r metal2 [expr {$xN - 4.3}] [expr {$yN - 5.365}] [expr {$xN + 4.3}] [expr {$yN - 5.075}]
set xb [expr {$xN - 1.0}]
r metal2 [expr {$xb - 0.2}] [expr {$yN + 5.075}] [expr {$xb + 0.2}] [expr {$yP - 4.98}]

# ---- RG: segments 0..29 left to right; vss at 0's bottom end, g at 29's bottom end ---
# top joins after even segments, bottom joins after odd ones
proc sx {k} { expr {$::xR + ($k - 14.5) * 0.98} }
set joins {}
for {set k 0} {$k < 29} {incr k} { lappend joins $k [expr {$k % 2 == 0}] }
foreach {k top} $joins {
    set y [expr {$top ? $yR + 10.2 : $yR - 10.36}]
    r metal1 [expr {[sx $k] - 0.23}] $y [expr {[sx [expr {$k + 1}]] + 0.23}] [expr {$y + 0.16}]
}
# segment 29's bottom end up (over its own body) into MND's drain bus (g), which runs over RG
r metal1 [expr {[sx 29] - 0.23}] [expr {$yR - 10.36}] [expr {[sx 29] + 0.23}] [expr {$ny0 + 0.5}]
r via1 [expr {[sx 29] - 0.115}] [expr {$ny0 + 0.1}] [expr {[sx 29] + 0.115}] [expr {$ny0 + 0.4}]
# segment 0's bottom end left onto MND's p+ ring (vss)
r metal1 [expr {$xN + 4.58}] [expr {$yR - 10.6}] [expr {[sx 0] + 0.23}] [expr {$yR - 10.2}]

# ---- g trunk: 4 um of Metal2 joining both drain buses; g's exit --------------------
r metal2 $xT0 $ny0 $xT1 $gy1

# ---- ports, on metal, in the schematic's order ----------------------------------
pin vdd 1 metal1 [expr {$x0 + 2}] [expr {$y1 - 0.8}] [expr {$x0 + 10}] [expr {$y1 - 0.2}]
pin b   2 metal2 [expr {$xb - 0.2}] [expr {$yN + 6.0}] [expr {$xb + 0.2}] [expr {$yN + 6.6}]
pin g   3 metal2 $xT0 [expr {$ny1 + 1}] $xT1 [expr {$gy0 - 1}]
pin vss 4 metal2 55.0 $vy0 57.0 $vy1

select top cell
gds write build/gds/lois_drv.gds
quit -noprompt
