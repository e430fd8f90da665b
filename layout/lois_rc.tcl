# lois_rc: the detector's RC (ports vdd a b vss), IHP SG13G2, Magic batch script.
#
# Floorplan (32.16 x 62.76 um): R's segments stand full height on the left, Mcap beside them.
# R    rppd 0.5 x 800 um, vdd to a: 13 straight segments of 61.54 um (800.02 um) side by side,
#      joined in Metal1 at alternate ends (LVS merges them back into one resistor); vdd is
#      segment 0's foot, a segment 12's head, next to Mcap.
# Mcap sg13_lv_pmos 30 x 30 um: drawn as 2 fingers of 15 x 30 um (LVS merges them into w = 30),
#      turned 90 degrees so that its 61.68 um side stands beside R. No guard ring: one n+ tap
#      strip in its n-well, on the side facing R, tied to a (each p+ of Mcap lies within 16 um of
#      it; LU.a asks 20). Its n-well stands 0.4 um clear of R's SalBlock. No thick-oxide marker.
# vss  a p+ substrate tap under Mcap, 0.27 um below its n-well: the rppd body and the substrate.
#
# Coordinates in um. Run from the project's root by scripts/layout.tcl.

# Put a generated cell's centre (the generator's origin) at (cx, cy).
proc place {name cx cy} {
    select cell $name
    set bb [select bbox]
    box values {*}$bb
    set w [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set h [expr {[lindex $bb 3] - [lindex $bb 1]}]
    move to [expr {$cx - $w / 2.0}] [expr {$cy - $h / 2.0}]
    select clear
}

proc rect {layer x0 y0 x1 y1} {
    box [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# The least via (0.2 um square, one cut) at (x, y); the metal around it that the rules ask
# beyond that is drawn by the caller.
proc cut {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc draw {} {
    load lois_rc -silent

    # ---- R: 13 x 61.54 um at a 1.2 um pitch (0.7 um between bodies), pSD from y = 0 to 62.76.
    # Segment i's Metal1 heads: x = centre +-0.23, foot y 0.25..0.41, head y 62.35..62.51.
    set pitch 1.2
    set nseg 13
    set l 61.54
    set yt [expr {$l + 0.89}]
    for {set i 0} {$i < $nseg} {incr i} {
        set cx($i) [expr {0.45 + $i * $pitch}]
        # generate each away from the others (gencell over a twin instance adds none)
        box $cx($i) 100 $cx($i) 100
        magic::gencell sg13g2::rppd r$i w 0.5 l $l bar 0 guard 0 vias 0
        place r$i $cx($i) [expr {($l + 1.22) / 2.0}]
    }
    # Joins: (i, i+1) at the head for even i, at the foot for odd i.
    for {set i 0} {$i < $nseg - 1} {incr i} {
        set x0 [expr {$cx($i) - 0.23}]
        set x1 [expr {$cx([expr {$i + 1}]) + 0.23}]
        if {$i % 2 == 0} {
            rect metal1 $x0 [expr {$yt - 0.08}] $x1 [expr {$yt + 0.08}]
        } else {
            rect metal1 $x0 0.25 $x1 0.41
        }
    }

    # ---- Mcap: 2 fingers of w 15 l 30, gate contacts at both ends, no guard ring.
    # The kit's size check loops for ever on a single 30 x 30 um finger, hence 2 fingers; with
    # botc 0 the generator leaves pSD 0.22 um past the gate (pSD.i asks 0.30), hence both ends.
    set xm 24.25   ;# n-well x 15.7 .. 32.06
    set ym 31.46   ;# n-well y 0.62 .. 62.3
    box 100 100 100 100
    magic::gencell sg13g2::sg13_lv_pmos mcap w 15 l 30 nf 2 guard 0
    select cell mcap
    rotate 270
    place mcap $xm $ym
    # Turned, relative to its centre: Activ x +-7.5, y +-30.53; n-well x +-7.81, y +-30.84;
    # source/drain strips (M1 x +-7.43, M2 x +-7.47) at y 0 and +-30.38, 0.3 (M1) and 0.2 (M2)
    # high; gate pads (M1 x +-(7.615..7.825), M2 +-(7.575..7.865)) at y +-(0.25..30.13) (M1)
    # and +-(0.3..30.08) (M2); gate poly ends at x +-7.87.
    # The two fingers' right gate pads joined in Metal1 past the middle strip's end (0.185 um).
    rect metal1 [expr {$xm + 7.615}] [expr {$ym - 0.3}] [expr {$xm + 7.825}] [expr {$ym + 0.3}]

    # ---- Mcap's n-well tap: n+ strip 0.3 um wide, 0.07 um from the gate poly's ends (Gat.d),
    # its Metal1 0.29 um wide (M1.e asks 0.22 um beside a line over 0.3 um) and 0.185 um from
    # the gate pads, the n-well widened 0.31 um past it.
    rect nwell [expr {$xm - 8.55}] [expr {$ym - 30.84}] [expr {$xm - 7.7}] [expr {$ym + 30.84}]
    rect nsd [expr {$xm - 8.24}] [expr {$ym - 30.53}] [expr {$xm - 7.94}] [expr {$ym + 30.53}]
    rect nsc [expr {$xm - 8.17}] [expr {$ym - 30.46}] [expr {$xm - 8.01}] [expr {$ym + 30.46}]
    rect metal1 [expr {$xm - 8.3}] [expr {$ym - 30.51}] [expr {$xm - 8.01}] [expr {$ym + 30.51}]

    # ---- a: segment 12's head along a Metal1 route over Mcap's top, through Via1 to a Metal2
    # bus over the three source/drain strips' left ends (0.675 um from the left gate pads).
    rect metal1 [expr {$cx(12) - 0.23}] 62.3 [expr {$xm - 6.5}] 62.6
    cut via1 [expr {$xm - 6.7}] 62.45
    rect metal2 [expr {$xm - 6.9}] [expr {$ym - 30.48}] [expr {$xm - 6.5}] 62.6
    # Mcap's n-well tap to a: one Metal1 wire from the tap strip's top up to a's route.
    rect metal1 [expr {$xm - 8.3}] [expr {$ym + 30.3}] [expr {$xm - 8.01}] 62.45

    # ---- vss: p+ substrate tap under Mcap, 0.27 um below its n-well, in Metal1
    rect psd [expr {$xm - 4.0}] 0.05 [expr {$xm + 7.4}] 0.35
    rect psc [expr {$xm - 3.93}] 0.12 [expr {$xm + 7.33}] 0.28
    rect metal1 [expr {$xm - 4.0}] 0.07 [expr {$xm + 7.4}] 0.33

    # ---- b: Mcap's gate (the far plate): one Metal2 wire from the lower right gate pad down
    # (0.21 um from the end of the lower drain strip) and left to b's pin, a pad under Mcap
    rect metal2 [expr {$xm + 7.68}] 0.05 [expr {$xm + 7.91}] [expr {$ym - 29.5}]
    rect metal2 [expr {$xm + 5.5}] 0.05 [expr {$xm + 7.91}] 0.45

    # ---- ports, on metal, in the schematic's order
    rect metal1 [expr {$cx(0) - 0.23}] 0.01 [expr {$cx(0) + 0.23}] 0.41
    set i 1
    foreach {name layer x y} [list vdd metal1 $cx(0) 0.2  a metal1 [expr {$cx(12) + 1.0}] 62.45 \
                                  b metal2 [expr {$xm + 6.0}] 0.25  vss metal1 $xm 0.2] {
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
