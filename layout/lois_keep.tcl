# lois_keep: the disable keeper (ports g trig en_n vss), IHP SG13G2, Magic batch script.
#
# RPD  rppd 0.5 x 400 um, dis to vss: 16 straight segments of 25 um, joined in Metal1.
# RF   rppd 0.5 x 40 um, en_n to dis: 2 segments of 20 um beside them (LVS merges each chain).
# CF, MNG, MK1, MK2: sg13_hv_nmos in a row, each in its own p+ ring (vss), inside the
#      thick-oxide marker that the generator draws; the resistors stay 2.7 um clear of it.
#      MK1 (100 um) is 10 fingers of 10 um, as the schematic's ng = 10.
# Routing: Metal1 for vss (a rail under the row, rings and sources dropped onto it),
#      Metal2 stubs up from gates and drains, Metal3 lines for dis (over the row), g (across
#      MK1's drains) and trig.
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
    box $x0 $y0 $x1 $y1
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

proc draw {} {
    load lois_keep -silent

    # ---- resistors: 18 segments at a 1.2 um pitch, bottoms at y = 0.
    # Segment i's Metal1 heads: x = centre +-0.23, bottom y 0.07..0.23, top y l + 0.63..0.79.
    set pitch 1.2
    for {set i 0} {$i < 18} {incr i} {
        set cx($i) [expr {0.25 + $i * $pitch}]
        set l [expr {$i < 16 ? 25 : 20}]
        # generate each away from the others (gencell over a twin instance adds none)
        box $cx($i) 100 $cx($i) 100
        magic::gencell sg13g2::rppd r$i w 0.5 l $l bar 0 guard 0 vias 0
        place r$i $cx($i) [expr {($l + 0.86) / 2.0}]
        set top($i) [expr {$l + 0.63}]
    }
    # RPD joins: top (0,1) (2,3) .. (14,15), bottom (1,2) .. (13,14); (15,16) at the bottom
    # is dis; RF's two segments join at their top; segment 17's bottom is en_n.
    for {set i 0} {$i < 17} {incr i} {
        set x0 [expr {$cx($i) - 0.23}]
        set x1 [expr {$cx([expr {$i + 1}]) + 0.23}]
        if {$i % 2 == 0} {
            rect metal1 $x0 $top($i) $x1 [expr {$top($i) + 0.16}]
        } else {
            rect metal1 $x0 0.07 $x1 0.23
        }
    }

    # ---- transistors: ring bottoms level (p+ ring Activ at y 0.5), rings 1 um apart
    set yc10 6.24   ;# w = 10 um devices: ring +-5.74
    set yc2  2.24   ;# w = 2 um devices: ring +-1.74
    set xcf  29.92  ;# CF's marker edge 2.7 um from RF's pSD
    set xng  37.845
    set xk1  44.73  ;# 10 fingers: ring +-4.81 in x
    set xk2  51.615
    foreach {name w l nf x y} [list cf 10 10 1 $xcf $yc10  mng 2 0.45 1 $xng $yc2 \
                                    mk1 10 0.45 10 $xk1 $yc10  mk2 2 0.45 1 $xk2 $yc2] {
        box $x 200 $x 200
        magic::gencell sg13g2::sg13_hv_nmos $name w $w l $l nf $nf guard 1
        place $name $x $y
    }

    # ---- the generator's Metal2 gate pads (0.23 x 0.29 um) are under Metal2's least area
    # (0.144 um2): lengthen each unused one to 0.725 um, away from the strips, over its ring.
    foreach {x y0 y1} [list $xng [expr {$yc2 - 1.8}] [expr {$yc2 - 1.075}] \
                            $xk2 [expr {$yc2 - 1.8}] [expr {$yc2 - 1.075}]] {
        rect metal2 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
    }
    foreach dx {-3.735 -2.905 -2.075 -1.245 -0.415 0.415 1.245 2.075 2.905 3.735} {
        set x [expr {$xk1 + $dx}]
        rect metal2 [expr {$x - 0.115}] [expr {$yc10 - 5.8}] [expr {$x + 0.115}] [expr {$yc10 - 5.075}]
        rect metal2 [expr {$x - 0.115}] [expr {$yc10 + 5.075}] [expr {$x + 0.115}] [expr {$yc10 + 5.8}]
    }

    # ---- vss: Metal1 rail under the row; RPD's end, each ring and each source dropped on it
    set xend 53.0
    rect metal1 0.02 -3.4 $xend -2.8
    rect metal1 0.02 -3.4 0.48 0.23
    foreach x [list $xcf $xng $xk1 $xk2] {
        # ring's bottom side (Metal1 0.57..0.73), 0.185 um short of the lower gate contact
        rect metal1 [expr {$x - 0.3}] -3.4 [expr {$x + 0.3}] 0.73
    }
    # Sources (and CF's drain) leave their rings in Metal2, 0.285 um clear of the lower gate
    # pad, and meet the rail through Via1.
    foreach x [list [expr {$xcf - 5.3}] [expr {$xcf + 5.3}] [expr {$xng + 0.5}] \
                   [expr {$xk2 + 0.5}]] {
        rect metal2 [expr {$x - 0.1}] -3.1 [expr {$x + 0.1}] 1.6
        via via1 metal1 metal2 $x -3.1
    }

    # ---- en_n: segment 17's bottom head down to a Metal1 pad
    rect metal1 [expr {$cx(17) - 0.23}] -0.7 [expr {$cx(17) + 0.23}] 0.23

    # ---- dis: from the RPD-RF joint down, Metal2 under en_n's pad, up a riser beside the
    # marker to a Metal3 line over the row, which takes CF's, MK1's and MK2's gates and MNG's drain.
    rect metal1 [expr {$cx(16) - 0.23}] -1.55 [expr {$cx(16) + 0.23}] 0.23
    via via1 metal1 metal2 $cx(16) -1.35
    rect metal2 $cx(16) -1.55 22.7 -1.15
    rect metal2 22.3 -1.55 22.7 12.85
    via via2 metal2 metal3 22.5 12.65
    rect metal3 22.3 12.4 [expr {$xk2 + 0.3}] 12.9

    # Stubs (Metal2): a gate's straight up from its top pad (0.23 wide); a drain's 0.25 wide,
    # overlapping its strip's outer 0.05 um, so that its via pad stays 0.33 um from the gate's stub.
    # CF's gate pad is 9.8 um wide: its stub is 0.4.
    rect metal2 [expr {$xcf - 0.2}] 11.4 [expr {$xcf + 0.2}] 12.85
    via via2 metal2 metal3 $xcf 12.65
    rect metal2 [expr {$xk2 - 0.115}] 3.4 [expr {$xk2 + 0.115}] 12.85
    via via2 metal2 metal3 $xk2 12.65
    # MK1: its ten gate pads joined in Metal1 (0.185 um above the strips' ends, 0.185 under the
    # ring), and one stub from the pad right of centre
    rect metal1 [expr {$xk1 - 3.95}] 11.355 [expr {$xk1 + 3.95}] 11.565
    rect metal2 [expr {$xk1 + 0.3}] 11.4 [expr {$xk1 + 0.53}] 12.85
    via via2 metal2 metal3 [expr {$xk1 + 0.415}] 12.65
    # MNG's drain (dis)
    rect metal2 [expr {$xng - 0.715}] 2.5 [expr {$xng - 0.465}] 12.85
    via via2 metal2 metal3 [expr {$xng - 0.65}] 12.65

    # ---- g: a 1.3 um Metal3 bar straight across MK1's six drain strips (a Via2 on each), the
    # keeper's current path from g, reaching left to MNG's gate stub.
    set yg 6.24
    rect metal3 [expr {$xng - 0.3}] [expr {$yg - 0.65}] [expr {$xk1 + 4.35}] [expr {$yg + 0.65}]
    foreach dx {-4.15 -2.49 -0.83 0.83 2.49 4.15} {
        via via2 metal2 metal3 [expr {$xk1 + $dx}] $yg
    }
    rect metal2 [expr {$xng - 0.115}] 3.4 [expr {$xng + 0.115}] [expr {$yg + 0.2}]
    via via2 metal2 metal3 $xng $yg

    # ---- MK1's five sources: a Metal3 bar (Via2 on each strip), out past the ring to a Metal2
    # drop between MK1 and MK2, onto the vss rail through Via1.
    set ys 3.25
    set xd [expr {$xk1 + 5.31}]
    rect metal3 [expr {$xk1 - 3.55}] [expr {$ys - 0.35}] [expr {$xd + 0.2}] [expr {$ys + 0.35}]
    foreach dx {-3.32 -1.66 0 1.66 3.32} {
        via via2 metal2 metal3 [expr {$xk1 + $dx}] $ys
    }
    rect metal2 [expr {$xd - 0.2}] -3.1 [expr {$xd + 0.2}] $ys
    via via2 metal2 metal3 $xd $ys
    via via1 metal1 metal2 $xd -3.1

    # ---- trig: MK2's drain up to its own Metal3 line
    set yt 15.35
    rect metal2 [expr {$xk2 - 0.715}] 2.5 [expr {$xk2 - 0.465}] [expr {$yt + 0.2}]
    via via2 metal2 metal3 [expr {$xk2 - 0.65}] $yt
    rect metal3 [expr {$xk2 - 1.0}] [expr {$yt - 0.25}] [expr {$xk2 + 0.3}] [expr {$yt + 0.25}]

    # ---- ports, on metal, in the schematic's order
    set i 1
    foreach {name layer x y} [list g metal3 [expr {$xng + 1.5}] $yg \
                                  trig metal3 [expr {$xk2 - 0.2}] $yt \
                                  en_n metal1 $cx(17) -0.5  vss metal1 10.0 -3.1] {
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
