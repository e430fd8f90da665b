# lois_drv: the BigFET's gate driver (ports vdd b g vss), drawn in Magic.
# Run by scripts/layout.tcl from the project's root; writes build/gds/lois_drv.gds.
#
# Floorplan (um, cell origin at the lower left), one row 14.33 um tall, MPD's n-well's height:
#   RG   rhigh 0.5 x 94 um: 8 straight segments of 11.75 um in series (LVS merges them)
#   MN   one hv NMOS of 25 fingers of 10 um in a p+ ring (vss): fingers 0..19 are MGN (gates
#        to the ring), fingers 20..24 MND (gates to b); LVS merges each set into its device
#   MPD  80 fingers of 10 um in a 1 um ntap ring (vdd)
#   g    a 4 um Metal2 trunk over MPD's right ring bar, at the cell's right edge: g's exit
# The drain strips of MN and MPD are strapped by one Metal2 bus (g) across the upper half of
# the fingers, straight into the trunk; the source strips by a bus in the lower half (vss for
# MN, vdd for MPD). b is one Metal2 bar along the gate contacts under MND and MPD.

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
# Paint a rectangle, corners in any order.
proc r {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}
proc pin {name n layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $n
    select clear
}

# ---- placement -------------------------------------------------------------------
set yc 7.1           ;# every device's centre: MPD's n-well from 0 to 14.33
set xR 3.88          ;# RG centre: its SalBlock from x 0 to 7.76
set lR 11.75         ;# RG segment length: 8 x 11.75 = 94 um
set pf 0.83          ;# finger pitch of both hv devices (strip to strip)
set nG 20            ;# MN's fingers 0 .. nG-1: MGN
set nN 25            ;# MN's fingers: MGN's and MND's
set hN [expr {$nN * $pf / 2}]  ;# MN's centre to its outer strips' centres
# MN centre: its thick-oxide edge (hN + 0.97 from the centre) 0.2 um right of RG's SalBlock
set xN [expr {7.76 + 0.2 + $hN + 0.97}]
# MPD centre: its n-well (35.5 um from the centre) 0.62 um right of MN's p+ ring, whose
# diffusion ends hN + 0.66 from MN's centre (NW.f1)
set xP [expr {$xN + $hN + 0.66 + 0.62 + 35.5}]
set xT0 [expr {$xP + 33.15}]   ;# g trunk, 4 um wide, 0.25 um right of MPD's last gate pad
set xT1 [expr {$xT0 + 4.0}]

# Drain and source strips on Metal1 only; gate contacts with Via1 and Metal2: MPD's below,
# MN's at both ends (one end only puts the p+ ring 0.22 um from the gate, pSD.j1).
dev mpd sg13_hv_pmos $xP $yc w 10 l 0.45 nf 80 viasrc 0 viadrn 0 guard 0 topc 0 botc 1
dev mn  sg13_hv_nmos $xN $yc w 10 l 0.45 nf $nN viasrc 0 viadrn 0 guard 1 topc 1 botc 1
# No guard ring on RG: its contacts would sit inside the EXTBlock that covers its pSD.
dev rg rhigh $xR $yc w 0.5 l $lR nx 8 bar 0 vias 0 guard 0

# ---- MPD's ntap ring (vdd), 1 um wide --------------------------------------------
# inside: 0.125 um below the gate contacts' poly (Gat.d asks 0.07), 0.035 um above MPD's pSD
# (pSD.d1 asks 0.03)
set x0 [expr {$xP - 34.8}]; set x1 [expr {$xP + 34.8}]
set y0 [expr {$yc - 6.4}];  set y1 [expr {$yc + 6.53}]
foreach {a b} [list $x0 [expr {$x0 + 1}] [expr {$x1 - 1}] $x1] {
    r hvnsubdiff $a $y0 $b $y1
    r hvnsubdiffcont [expr {$a + 0.1}] [expr {$y0 + 0.1}] [expr {$b - 0.1}] [expr {$y1 - 0.1}]
}
foreach {a b} [list $y0 [expr {$y0 + 1}] [expr {$y1 - 1}] $y1] {
    r hvnsubdiff $x0 $a $x1 $b
    r hvnsubdiffcont [expr {$x0 + 0.1}] [expr {$a + 0.1}] [expr {$x1 - 0.1}] [expr {$b - 0.1}]
}
r nwell [expr {$x0 - 0.7}] [expr {$y0 - 0.7}] [expr {$x1 + 0.7}] [expr {$y1 + 0.7}]  ;# NW.e1

# ---- the buses: g over the upper half of the fingers, sources over the lower half ------
set gy0 [expr {$yc + 1.0}]; set gy1 [expr {$yc + 4.6}]     ;# g
set sy0 [expr {$yc - 4.4}]; set sy1 [expr {$yc - 0.8}]     ;# vss (MN), vdd (MPD)
proc via {x y0 y1} {
    r via1 [expr {$x - 0.1}] [expr {$y0 + 0.1}] [expr {$x + 0.1}] [expr {$y1 - 0.1}]
}
proc rx {k} { expr {$::xR + ($k - 3.5) * 0.98} }              ;# RG segment k, 0..7

# ---- MPD: drains (even strips) to g, sources (odd strips) to vdd -------------------
for {set k 0} {$k <= 80} {incr k} {
    set x [expr {$xP + ($k - 40) * $pf}]
    if {$k % 2 == 0} { via $x $gy0 $gy1 } else { via $x $sy0 $sy1 }
}
# the source bus onto the ring's left bar; it stops short of the trunk over the right bar
r metal2 [expr {$x0 + 0.1}] $sy0 [expr {$xP + 32.6}] $sy1
r via1 [expr {$x0 + 0.2}] [expr {$sy0 + 0.1}] [expr {$x0 + 0.8}] [expr {$sy1 - 0.1}]
# gates: one Metal2 bar along the contacts, widened up to 0.25 um from the source bus (b)
r metal2 [expr {$xP - 33.0}] [expr {$yc - 5.27}] [expr {$xP + 32.9}] [expr {$yc - 4.65}]

# ---- MN: drains (even strips) to g, sources (odd strips) to vss -------------------
for {set k 0} {$k <= $nN} {incr k} {
    set x [expr {$xN + ($k - $nN / 2.0) * $pf}]
    if {$k % 2 == 0} { via $x $gy0 $gy1 } else { via $x $sy0 $sy1 }
}
# source bus: onto the p+ ring's sides (Metal1 widened there, from hN + 0.43 to hN + 0.95 off
# MN's centre) and left over RG to its vss end
r metal2 [expr {[rx 0] - 0.3}] $sy0 [expr {$xN + $hN + 0.95}] $sy1
foreach s {-1 1} {
    r metal1 [expr {$xN + $s * ($hN + 0.43)}] $sy0 [expr {$xN + $s * ($hN + 0.95)}] $sy1
    r via1 [expr {$xN + $s * ($hN + 0.53)}] [expr {$sy0 + 0.1}] \
        [expr {$xN + $s * ($hN + 0.85)}] [expr {$sy1 - 0.1}]
}
# gates: Metal2 bars along both contact rows, one over MGN's twenty and one over MND's five;
# MGN's contacts also in Metal1 onto the ring (vss). MND's lower bar runs on into MPD's gate
# bar: b.
proc gx {j} { expr {$::xN + ($j - ($::nN - 1) / 2.0) * $::pf} }   ;# MN's finger j, 0 .. nN-1
set jG [expr {$nG - 1}]; set jD [expr {$nN - 1}]               ;# MGN's last, MND's last
foreach s {-1 1} {
    r metal2 [expr {[gx 0] - 0.115}] [expr {$yc + $s * 5.075}] [expr {[gx $jG] + 0.115}] \
        [expr {$yc + $s * 5.365}]
    for {set j 0} {$j < $nG} {incr j} {
        r metal1 [expr {[gx $j] - 0.1}] [expr {$yc + $s * 5.2}] [expr {[gx $j] + 0.1}] \
            [expr {$yc + $s * 5.6}]
    }
}
r metal2 [expr {[gx $nG] - 0.115}] [expr {$yc + 5.075}] [expr {[gx $jD] + 0.115}] \
    [expr {$yc + 5.365}]
r metal2 [expr {[gx $nG] - 0.115}] [expr {$yc - 5.365}] [expr {$xP - 32.9}] [expr {$yc - 4.65}]

# ---- RG: segments 0..7 left to right; vss at 0's top end, g at 7's top end ----------
# bottom joins after even segments, top joins after odd ones
set hy [expr {$lR / 2.0}]
for {set k 0} {$k < 7} {incr k} {
    set y [expr {$k % 2 == 1 ? $yc + $hy + 0.2 : $yc - $hy - 0.36}]
    r metal1 [expr {[rx $k] - 0.23}] $y [expr {[rx [expr {$k + 1}]] + 0.23}] [expr {$y + 0.16}]
}
# segment 7's top end down (over its own body) into the g bus, which reaches over it
r metal2 [expr {[rx 7] - 0.3}] $gy0 $xN $gy1
r metal1 [expr {[rx 7] - 0.23}] [expr {$gy1 - 0.6}] [expr {[rx 7] + 0.23}] \
    [expr {$yc + $hy + 0.36}]
r via1 [expr {[rx 7] - 0.115}] [expr {$gy1 - 0.5}] [expr {[rx 7] + 0.115}] [expr {$gy1 - 0.2}]
# segment 0's top end down (over its own body) into the vss bus, which reaches left under it
r metal1 [expr {[rx 0] - 0.23}] [expr {$sy1 - 0.6}] [expr {[rx 0] + 0.23}] \
    [expr {$yc + $hy + 0.36}]
r via1 [expr {[rx 0] - 0.115}] [expr {$sy1 - 0.5}] [expr {[rx 0] + 0.115}] [expr {$sy1 - 0.2}]

# ---- g: one bus from MN's left end to the trunk, and the trunk over the cell's height ----
r metal2 [expr {$xN - $hN - 0.075}] $gy0 $xT1 $gy1
r metal2 $xT0 0 $xT1 [expr {$y1 + 0.7}]

# ---- ports, on metal, in the schematic's order ----------------------------------
pin vdd 1 metal1 [expr {$x0 + 2}] [expr {$y1 - 0.8}] [expr {$x0 + 10}] [expr {$y1 - 0.2}]
pin b   2 metal2 [gx $nG] [expr {$yc - 5.365}] [gx $jD] [expr {$yc - 4.65}]
pin g   3 metal2 $xT0 [expr {$gy1 + 1}] $xT1 [expr {$y1 - 0.2}]
pin vss 4 metal2 [expr {[rx 1]}] $sy0 [expr {[rx 6]}] $sy1

select top cell
gds write build/gds/lois_drv.gds
quit -noprompt
