# lois_keep: the disable keeper (ports g trig s en_n vss), IHP SG13G2, Magic batch script.
#
# Floorplan (22.4 x 18.62 um): CF and MK1 side by side on top, their thick-oxide markers
# abutting and their p+ rings (vss) bridged in Metal1; under them the rhigh resistors and, under
# MK1, one small hv NMOS that holds MNG, MK2 and MK3.
#   RF   rhigh 0.5 x 6.2 um, en_n to dis: 2 segments of 3.1 um.
#   RPD  rhigh 0.5 x 63 um, dis to vss: 12 segments of 5.25 um, beside RF (LVS merges each
#        series chain back into one resistor). All 14 at a 1.2 um pitch, joined in Metal1 at
#        alternate ends; their pSD stays 0.37 um from the rings' pSD (EXTB.c asks 0.31).
#   CF   10 x 10 um, one finger; MK1 10 fingers of 10 um (the schematic's ng = 10).
#   MNG, MK2, MK3: one 4-finger device of 2 um fingers. Strips, left to right: dis, vss, s, vss,
#        trig; gates: g (MNG), then dis (MK3, MK3, MK2). MK3's two fingers share s, so LVS
#        merges them into its 4 um. MNG's drain must be an end strip, which fixes the order.
# Routing: Metal1 for vss (rings bridged, outer strips filled to their rings, RPD's end) and
#      for joining gate pads; Metal2 for dis, a line between the two rows that takes RF-RPD's
#      joint, CF's and MK1's gates and the small device's dis gates and drain; Metal3 bars
#      across MK1 for g (its drains, down to MNG's gate) and vss (its sources).
#
# Coordinates in um. Run from the project's root by scripts/layout.tcl.

# Put a generated cell's centre (the generator's origin) at (cx, cy): every device coordinate
# below is then the generator's own, offset by that centre.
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

# Via pad: Metal on both sides and the cut, 0.4 um square at (x, y).
proc via {type lo hi x y} {
    set x0 [expr {$x - 0.2}]; set x1 [expr {$x + 0.2}]
    set y0 [expr {$y - 0.2}]; set y1 [expr {$y + 0.2}]
    rect $lo $x0 $y0 $x1 $y1
    rect $hi $x0 $y0 $x1 $y1
    rect $type $x0 $y0 $x1 $y1
}

# The least via (0.2 um square, one cut) at (x, y), on a 0.2 um strip or a 0.21 um bar; the
# metal around it that the rules ask beyond that is drawn by the caller.
proc cut {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc draw {} {
    load lois_keep -silent

    # ---- resistors: 14 segments at a 1.2 um pitch, pSD bottoms at y = 0.
    # Segment i's Metal1 heads: x = centre +-0.23, bottom y 0.25..0.41, top y l + 0.81..0.97.
    set pitch 1.2
    for {set i 0} {$i < 14} {incr i} {
        set cx($i) [expr {0.45 + $i * $pitch}]
        set l($i) [expr {$i < 2 ? 3.1 : 5.25}]
        # generate each away from the others (gencell over a twin instance adds none)
        box $cx($i) 100 $cx($i) 100
        magic::gencell sg13g2::rhigh r$i w 0.5 l $l($i) bar 0 guard 0 vias 0
        place r$i $cx($i) [expr {($l($i) + 1.22) / 2.0}]
    }
    # Joins: (i, i+1) at the top for even i, at the bottom for odd i. (1,2) at the bottom is
    # dis, segment 0's bottom is en_n, segment 13's bottom is vss.
    for {set i 0} {$i < 13} {incr i} {
        set x0 [expr {$cx($i) - 0.23}]
        set x1 [expr {$cx([expr {$i + 1}]) + 0.23}]
        if {$i % 2 == 0} {
            set yt [expr {$l($i) + 0.89}]
            rect metal1 $x0 [expr {$yt - 0.08}] $x1 [expr {$yt + 0.08}]
        } else {
            rect metal1 $x0 0.25 $x1 0.41
        }
    }

    # ---- transistors
    set y0  6.6                   ;# thick-oxide edge between the rows
    set ytop [expr {$y0 + 6.01}]  ;# CF and MK1 centres (marker +-6.01)
    set xcf  6.12                 ;# CF's marker 0..12.24
    set xk1  17.32                ;# MK1's marker 12.24..22.4
    set xs   19.81                ;# the small device's marker 17.22..22.4
    set ys   [expr {$y0 - 2.01}]
    box $xcf 200 $xcf 200
    magic::gencell sg13g2::sg13_hv_nmos cf w 10 l 10 nf 1 guard 1
    place cf $xcf $ytop
    box $xk1 200 $xk1 200
    magic::gencell sg13g2::sg13_hv_nmos mk1 w 10 l 0.45 nf 10 guard 1 viagate 0
    place mk1 $xk1 $ytop
    box $xs 300 $xs 300
    magic::gencell sg13g2::sg13_hv_nmos mks w 2 l 0.45 nf 4 guard 1 viagate 0
    place mks $xs $ys

    # ---- vss in Metal1: the outer strips of CF (both) and of MK1 filled to their rings, the
    # rings bridged, and RPD's end led to the small device's ring.
    foreach s {-1 1} {
        rect metal1 [expr {$xcf + $s * 5.04}] [expr {$ytop - 4.93}] [expr {$xcf + $s * 5.66}] [expr {$ytop + 4.93}]
        rect metal1 [expr {$xk1 + $s * 4.0}] [expr {$ytop - 4.93}] [expr {$xk1 + $s * 4.62}] [expr {$ytop + 4.93}]
    }
    rect metal1 11.8 [expr {$ytop - 4.0}] 12.7 [expr {$ytop + 4.0}]
    rect metal1 21.6 [expr {$ys + 1.51}] 22.0 [expr {$ytop - 5.51}]
    rect metal1 [expr {$cx(13) - 0.23}] 0.13 17.9 0.53
    rect metal1 17.5 0.13 17.9 [expr {$ys - 1.51}]

    # ---- MK1: strips k = 0..10 at x = xk1 - 4.15 + 0.83 k; even k vss, odd k g.
    # Metal3 bars with a Via2 on each strip: g 2.5 um under the centre, vss 2.5 um over it.
    set yg [expr {$ytop - 2.5}]
    rect metal3 [expr {$xk1 - 3.52}] [expr {$yg - 0.2}] [expr {$xk1 + 3.52}] [expr {$yg + 0.2}]
    rect metal3 [expr {$xk1 - 4.35}] [expr {$ytop + 2.3}] [expr {$xk1 + 4.35}] [expr {$ytop + 2.7}]
    for {set k 0} {$k <= 10} {incr k} {
        set x [expr {$xk1 - 4.15 + 0.83 * $k}]
        cut via2 $x [expr {$k % 2 ? $yg : $ytop + 2.5}]
    }
    # its ten bottom gate pads joined in Metal1 (0.185 um from the strips' ends and from the
    # ring), and a Via1 at gate 2 down to the dis line
    # (the top pads joined too: alone each is under Metal1's least area)
    foreach s {-1 1} {
        rect metal1 [expr {$xk1 - 3.94}] [expr {$ytop + $s * 5.325}] [expr {$xk1 + 3.94}] [expr {$ytop + $s * 5.115}]
    }
    set xg2 [expr {$xk1 - 3.735 + 2 * 0.83}]
    cut via1 $xg2 [expr {$ytop - 5.22}]

    # ---- the small device: strips k = 0..4 at x = xs - 1.66 + 0.83 k (dis vss s vss trig),
    # gates G0 (g) .. G3 at xs - 1.245 + 0.83 j.
    # G1..G3's pads joined in Metal1 (top and bottom), a Via1 at G2 up to the dis line; G0's
    # two pads widened over the strips' ends to Metal1's least area.
    foreach s {-1 1} {
        rect metal1 [expr {$xs - 0.62}] [expr {$ys + $s * 1.115}] [expr {$xs + 1.45}] [expr {$ys + $s * 1.325}]
        rect metal1 [expr {$xs - 1.6}] [expr {$ys + $s * 1.115}] [expr {$xs - 0.82}] [expr {$ys + $s * 1.325}]
    }
    cut via1 [expr {$xs + 0.415}] [expr {$ys + 1.22}]
    # its vss strips (k 1, 3): a Metal3 bar out to a Via2-Via1 stack on the ring's right side
    rect metal3 [expr {$xs - 1.03}] [expr {$ys - 0.2}] [expr {$xs + 2.45}] [expr {$ys + 0.2}]
    cut via2 [expr {$xs - 0.83}] $ys
    cut via2 [expr {$xs + 0.83}] $ys
    rect metal2 [expr {$xs + 2.05}] [expr {$ys - 0.6}] [expr {$xs + 2.45}] [expr {$ys + 0.2}]
    rect metal1 [expr {$xs + 2.05}] [expr {$ys - 0.6}] [expr {$xs + 2.45}] [expr {$ys - 0.1}]
    cut via2 [expr {$xs + 2.25}] $ys
    cut via1 [expr {$xs + 2.25}] [expr {$ys - 0.35}]

    # ---- dis: a Metal2 line between the rows. The RF-RPD joint rises to it through Via1 (and
    # on to CF's gate pad); MK1's gate stub drops to it; the small device's G2 stub and its
    # dis strip (k 0) rise to it.
    set xj [expr {($cx(1) + $cx(2)) / 2.0}]
    rect metal1 [expr {$xj - 0.15}] 0.2 [expr {$xj + 0.15}] 0.46
    cut via1 $xj 0.33
    rect metal2 [expr {$xj - 0.15}] 0.18 [expr {$xj + 0.15}] [expr {$ytop - 5.075}]
    rect metal2 [expr {$xj - 0.15}] [expr {$y0 - 0.25}] [expr {$xs + 0.53}] [expr {$y0 + 0.15}]
    rect metal2 [expr {$xg2 - 0.115}] [expr {$y0 - 0.25}] [expr {$xg2 + 0.115}] [expr {$ytop - 5.075}]
    rect metal2 [expr {$xs + 0.3}] [expr {$ys + 1.075}] [expr {$xs + 0.53}] [expr {$y0 + 0.15}]
    rect metal2 [expr {$xs - 1.76}] [expr {$ys + 0.9}] [expr {$xs - 1.56}] [expr {$y0 + 0.15}]

    # ---- g: MNG's gate (G0's bottom pad) through Via1 down past the ring, along Metal2 to a
    # Via2 left of the device, and up in Metal3 to MK1's g bar.
    set xg0 [expr {$xs - 1.245}]
    cut via1 $xg0 [expr {$ys - 1.22}]
    rect metal2 [expr {$xg0 - 0.115}] 2.0 [expr {$xg0 + 0.115}] [expr {$ys - 1.075}]
    rect metal2 16.65 2.0 [expr {$xg0 + 0.115}] 2.3
    cut via2 16.85 2.15
    rect metal3 16.65 1.95 17.05 [expr {$yg + 0.2}]

    # ---- ports, on metal, in the schematic's order (trig and s on their strips' Metal2)
    rect metal2 [expr {$xs + 1.56}] [expr {$ys + 0.4}] [expr {$xs + 1.76}] [expr {$ys + 0.8}]
    rect metal2 [expr {$xs - 0.1}] [expr {$ys + 0.4}] [expr {$xs + 0.1}] [expr {$ys + 0.8}]
    rect metal1 [expr {$cx(0) - 0.23}] 0.01 [expr {$cx(0) + 0.23}] 0.41
    set i 1
    foreach {name layer x y} [list g metal3 $xk1 $yg \
                                  trig metal2 [expr {$xs + 1.66}] [expr {$ys + 0.6}] \
                                  s metal2 $xs [expr {$ys + 0.6}] \
                                  en_n metal1 $cx(0) 0.33  vss metal1 16.8 0.33] {
        box $x $y $x $y
        label $name c $layer
        port make $i
        incr i
    }

    select top cell
    gds write build/gds/lois_keep.gds
}

if {[catch draw err]} {
    puts stderr "lois_keep.tcl: $err"
}
quit -noprompt
