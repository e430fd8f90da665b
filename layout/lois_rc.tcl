# lois_rc: the detector's RC (ports vdd a b vss), IHP SG13G2, Magic batch script.
#
# R    rppd 0.5 x 800 um, vdd to a: 16 straight segments of 50 um side by side, joined in Metal1
#      at alternate ends (LVS merges them back into one 800 um resistor).
# Mcap sg13_lv_pmos 30 x 30 um: drawn as 2 fingers of 15 x 30 um (LVS merges them into w = 30),
#      turned 90 degrees so that its 62.7 um side stands beside the resistor array. Its own n-well
#      carries the generator's n+ tap ring, tied to a. No thick-oxide marker in this cell.
# vss  a p+ substrate tap along the top: the rppd body and the substrate.
#
# Coordinates in um. Run from the project's root by scripts/layout.tcl.

proc draw {} {
    load lois_rc -silent
    box 0 0 0 0

    # ---- R: 16 x 50 um at a 1.2 um pitch (0.7 um between bodies, Metal1 heads 0.74 um apart)
    set pitch 1.2
    set nseg 16
    for {set i 0} {$i < $nseg} {incr i} {
        set x [expr {$i * $pitch}]
        box $x 0 $x 0
        magic::gencell sg13g2::rppd r$i w 0.5 l 50 bar 0 guard 0 vias 0
        # the generator's cell origin is mid-body: put its lower left at (x, 0)
        select cell r$i
        box values {*}[select bbox]
        move to $x 0
    }
    select clear
    # Metal1 heads of segment i: x from 0.02 to 0.48 past its left edge; top y 50.63..50.79,
    # bottom y 0.07..0.23. Joins: top for (0,1) (2,3) ..., bottom for (1,2) (3,4) ...
    for {set i 0} {$i < $nseg - 1} {incr i} {
        set x0 [expr {$i * $pitch + 0.02}]
        set x1 [expr {($i + 1) * $pitch + 0.48}]
        if {$i % 2 == 0} { box $x0 50.63 $x1 50.79 } else { box $x0 0.07 $x1 0.23 }
        paint metal1
    }

    # ---- Mcap: 2 fingers of w 15 l 30 in an n+ ring (guard 1), gate contacts at both ends.
    # The kit's size check loops for ever on a single 30 x 30 um finger, hence 2 fingers; with
    # botc 0 the generator leaves pSD 0.22 um past the gate (pSD.i asks 0.30), hence both ends.
    set X0 21.0   ;# n-well edge 2.3 um from the last rppd's pSD
    box $X0 100 $X0 100
    magic::gencell sg13g2::sg13_lv_pmos mcap w 15 l 30 nf 2 guard 1
    select cell mcap
    box values {*}[select bbox]
    rotate 270   ;# Magic turns clockwise: this is 90 degrees counter-clockwise
    box values {*}[select bbox]
    move to $X0 0
    select clear
    # Turned cell (17.1 x 62.7), relative to its lower left: ring M1 0.16 wide at x 0.38 / 16.56,
    # y 0.38 / 62.16; gate strips (M1 x 0.725..0.935, M2 x 0.685..0.975, and mirrored at
    # x 16.125..16.415) at y 1.22..31.1 and 31.6..61.48; source/drain strips (M1 x 1.12..15.98,
    # M2 x 1.08..16.02) at y 0.87, 31.25, 61.63 (M2, 0.2 high).
    # Join the two gate strips in Metal1 past the middle strip's end (0.185 um from it).
    box [expr {$X0 + 0.725}] 31.1 [expr {$X0 + 0.935}] 31.6
    paint metal1
    # Source/drain bus: Metal2 over the three strips' far ends (0.325 um from the far gate
    # strips), down below the well to a.
    box [expr {$X0 + 15.4}] -1.5 [expr {$X0 + 15.8}] 61.83
    paint metal2

    # ---- vdd: segment 0's bottom head down to a Metal1 rail under the cell
    box 0.02 -3.2 0.48 0.23
    paint metal1
    box 0.02 -3.2 [expr {$X0 + 12.0}] -2.6
    paint metal1

    # ---- a: segment 15's bottom head down to a Metal1 route, which meets the source/drain bus
    # through Via1 and takes the well tap.
    set xa [expr {($nseg - 1) * $pitch}]
    box [expr {$xa + 0.02}] -1.5 [expr {$xa + 0.48}] 0.23
    paint metal1
    box [expr {$xa + 0.02}] -1.5 [expr {$X0 + 6.0}] -1.0
    paint metal1
    box [expr {$X0 + 5.5}] -1.5 [expr {$X0 + 15.8}] -1.0
    paint metal2
    box [expr {$X0 + 5.5}] -1.5 [expr {$X0 + 6.0}] -1.0
    paint via1
    # Mcap's n-well tap (the ring's bottom side) to a: one Metal1 wire.
    box [expr {$X0 + 3.0}] -1.5 [expr {$X0 + 3.5}] 0.54
    paint metal1

    # ---- vss: p+ substrate tap along the top, 1.5 um from Mcap's n-well, Metal1 and a Metal2 rail
    set xr [expr {$X0 + 17.1}]
    box 0 64.2 $xr 65.0
    paint psd
    box 0.1 64.3 [expr {$xr - 0.1}] 64.9
    paint psc
    box 0.1 64.9 [expr {$xr - 0.1}] 65.9
    paint metal1
    box 0.1 65.2 [expr {$xr - 0.1}] 65.9
    paint metal2
    box 0.2 65.3 [expr {$xr - 0.2}] 65.8
    paint via1

    # ---- b: Mcap's gate (the far plate): one Metal2 wire from the gate strip down to b's pin
    # (0.23 um from the end of the nearest drain strip, across the ring and both Metal1 routes)
    box [expr {$X0 + 0.45}] -4.6 [expr {$X0 + 0.85}] 3.0
    paint metal2
    # b's pin: a Metal2 pad under Mcap's lower left corner
    box [expr {$X0 - 0.5}] -4.6 [expr {$X0 + 0.85}] -3.8
    paint metal2

    # ---- ports, on metal, in the schematic's order
    set i 1
    foreach {name layer x y} [list vdd metal1 1.0 -2.9  a metal1 [expr {$xa + 1.5}] -1.25 \
                                  b metal2 [expr {$X0 - 0.2}] -4.2  vss metal1 10.0 65.1] {
        box $x $y $x $y
        label $name c $layer
        port make $i
        incr i
    }

    select top cell
    gds write build/gds/lois_rc.gds
}

if {[catch draw err]} {
    puts stderr "lois_rc.tcl: $err"
}
quit -noprompt
