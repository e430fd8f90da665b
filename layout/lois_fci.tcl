# lois_fci: the feedback-control inverter and the slope detector (ports vdd a trig b s vss),
# drawn in Magic. Run by scripts/layout.tcl from the project's root; writes
# build/gds/lois_fci.gds.
#
# Floorplan (um, cell origin at the lower left, 38.2 x 27.95):
#   left column: INV_FB | INV_A side by side in one orientation, PMOS above NMOS; both PMOS in
#                one 1 um ntap ring (vdd) with a shared middle bar
#   bottom row:  CT (10 x 10 um MOS capacitor) | MS (20 fingers of 10 um), p+ rings (vss)
#   top row:     RT (24 rhigh segments of 13.09 um) | RS (one 8 um segment)
#   over both rows: CS, the 25 x 25 um MIM (Metal5 plate s, TopMetal1 plate vdd); the kit's
#                MIM rules (MIM.a to MIM.h) ask nothing of the layers under its Metal5, so the
#                rows below route on Metal1 and Metal2 and keep Metal3 to Metal5 for via stacks
# trig is a Metal1 line in the gap between the NMOS rings and the n-well, which reaches INV_FB's
# gates, CT's gate and RT's first segment; b is one Metal2 bus from INV_FB's drains across CT to
# MS's drains; s runs on Metal2 from RS to MS's gates and up a via stack into the MIM's Metal5.
# vdd reaches the TopMetal1 plate through a tab and a via stack on the ntap ring.

drc off
load lois_fci -force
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
# one via1 of 0.23 x 0.26 um centred at x y
proc v1 {x y} { r via1 [expr {$x - 0.115}] [expr {$y - 0.13}] [expr {$x + 0.115}] [expr {$y + 0.13}] }
# a stack of single cuts from Metal2 (via2) up to the last layer named, centred at x y, with
# 0.6 um pads on the metals between (Mn.d, the minimum area)
proc stack {x y top} {
    set p [list [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]]
    set c [list [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]]
    foreach {m via} {metal2 via2 metal3 via3 metal4 via4} {
        r $m {*}$p
        r $via {*}$c
        if {$via eq $top} { return }
    }
}
proc pin {name n layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $n
    select clear
}

# ---- placement -------------------------------------------------------------------
set xF 2.925         ;# INV_FB (MPF, MNF): MPF l 0.9 needs a 2.45 um slot in the ntap ring
set xA 6.15          ;# INV_A (MPA, MNA), 3.225 um right: the middle bar between the PMOS
set yNF 6.01         ;# MNF (w 10): its thick-oxide marker from y 0
set yNA 9.51         ;# MNA (w 3), gate contact level with MNF's
set yPF 17.55        ;# MPF (w 4); ntap ring 13.75 .. 27.25, 1.3 um above the NMOS rings
set yPA 20.55        ;# MPA (w 10), gate contact level with MPF's
set xC 13.615        ;# CT: marker edge on MNA's
set xS 28.965        ;# MS: marker edge on CT's
set yC $yNF          ;# the bottom row shares MNF's centre line
set xR 21.55         ;# RT centre: rhigh 1 um right of the n-well
set yR 20.355        ;# rhigh 1.18 um above the bottom row's markers
set lR 13.09         ;# 24 segments: 314.16 um
set xRS 34.28        ;# RS, 0.6 um right of RT's implant
set yRS 17.81
set xM 25.095        ;# CS centre: its Metal5 on the cell's right and top edges
set yM 14.85

# hv devices: S/D strips on Metal1 only; gate contacts with via1, PMOS below, NMOS at both
# ends (with one end only the generator puts the p+ ring 0.22 um from the gate, pSD.j1).
set mos {nf 1 viasrc 0 viadrn 0}
dev mpa sg13_hv_pmos $xA $yPA w 10 l 0.45 {*}$mos guard 0 topc 0 botc 1
dev mpf sg13_hv_pmos $xF $yPF w 4  l 0.9  {*}$mos guard 0 topc 0 botc 1
dev mna sg13_hv_nmos $xA $yNA w 3  l 0.45 {*}$mos guard 1 topc 1 botc 1
dev mnf sg13_hv_nmos $xF $yNF w 10 l 0.45 {*}$mos guard 1 topc 1 botc 1
dev ct  sg13_hv_nmos $xC $yC  w 10 l 10   {*}$mos guard 1 topc 1 botc 1
dev ms  sg13_hv_nmos $xS $yC  w 10 l 0.45 nf 20 viasrc 0 viadrn 0 guard 1 topc 1 botc 1
# RT 314 um and RS 8 um: straight rhigh segments, joined end to end on Metal1. No guard ring:
# its contacts would sit inside the EXTBlock that scripts/extblock.py lays over the pSD.
dev rt rhigh $xR $yR w 0.5 l $lR nx 24 bar 0 vias 0 guard 0
dev rs rhigh $xRS $yRS w 0.5 l 8 nx 1 bar 0 vias 0 guard 0
dev cs cap_cmim $xM $yM w 25 l 25

# ---- ntap ring (vdd), 1 um wide, around both PMOS, with a shared middle bar ----------
set x0 [expr {$xF - 2.225}]; set x1 [expr {$xA + 2.0}]
set ym0 [expr {$xF + 1.225}]
foreach {a b} [list $x0 [expr {$x0 + 1}] $ym0 [expr {$ym0 + 1}] [expr {$x1 - 1}] $x1] {
    r hvnsubdiff $a 13.75 $b 27.25
    r hvnsubdiffcont [expr {$a + 0.1}] 13.85 [expr {$b - 0.1}] 27.15
}
foreach {a b} {13.75 14.75 26.25 27.25} {
    r hvnsubdiff $x0 $a $x1 $b
    r hvnsubdiffcont [expr {$x0 + 0.1}] [expr {$a + 0.1}] [expr {$x1 - 0.1}] [expr {$b - 0.1}]
}
r nwell [expr {$x0 - 0.7}] 13.05 [expr {$x1 + 0.7}] 27.95  ;# NW.e1: 0.62 around an hv tie
# PMOS sources (right strips) onto the ring
r metal1 [expr {$xF + 0.51}] [expr {$yPF - 0.8}] [expr {$ym0 + 0.2}] [expr {$yPF + 0.2}]
r metal1 [expr {$xA + 0.285}] [expr {$yPA - 1.3}] [expr {$xA + 1.1}] [expr {$yPA - 0.3}]

# the NMOS bottom gate contacts' Metal2 alone is under the minimum area (M2.d): enlarge it
r metal2 [expr {$xF - 0.13}] [expr {$yNF - 5.865}] [expr {$xF + 0.13}] [expr {$yNF - 5.075}]
r metal2 [expr {$xA - 0.4}] [expr {$yNA - 1.865}] [expr {$xA + 0.4}] [expr {$yNA - 1.575}]

# ---- a: INV_A's gates, Metal2 between the two gate contacts ---------------------------
r metal2 [expr {$xA - 0.13}] [expr {$yNA + 1.575}] [expr {$xA + 0.13}] [expr {$yPA - 4.98}]

# ---- trig: INV_A's drains, INV_FB's gates, CT's gate, RT's first segment ---------------
# drains: a Metal2 stub from each drain strip to a riser over the middle bar
set xt [expr {$ym0 + 0.5}]
set yt 12.75         ;# the trig line, between the NMOS rings and the n-well
r metal2 [expr {$xt - 0.15}] [expr {$yNA - 0.15}] [expr {$xA - 0.285}] [expr {$yNA + 0.15}]
v1 [expr {$xA - 0.415}] $yNA
r metal2 [expr {$xt - 0.15}] [expr {$yNA - 0.15}] [expr {$xt + 0.15}] [expr {$yPA + 4.6}]
r metal2 [expr {$xt - 0.15}] [expr {$yPA + 4.3}] [expr {$xA - 0.285}] [expr {$yPA + 4.6}]
v1 [expr {$xA - 0.415}] [expr {$yPA + 4.45}]
# INV_FB's gates: Metal2 between its contacts
r metal2 [expr {$xF - 0.13}] [expr {$yNF + 5.075}] [expr {$xF + 0.13}] [expr {$yPF - 1.98}]
# the Metal1 line from INV_FB's gates past the riser to RT's first segment (bottom end)
set xs0 [expr {$xR - 11.5 * 0.98}]
r metal1 [expr {$xF - 0.2}] [expr {$yt - 0.15}] [expr {$xs0 + 0.23}] [expr {$yt + 0.15}]
v1 $xF $yt
v1 $xt $yt
r metal1 [expr {$xs0 - 0.23}] [expr {$yt - 0.15}] [expr {$xs0 + 0.23}] [expr {$yR - $lR / 2 - 0.2}]
# CT's gate: its top contact bar, Metal2 up to the line
set xct 10.3
r metal2 [expr {$xct - 0.15}] [expr {$yC + 5.075}] [expr {$xct + 0.15}] [expr {$yt + 0.15}]
v1 $xct $yt

# ---- RT segments in series: top joins after even segments, bottom joins after odd ------
# segment 0's bottom end is trig, segment 23's bottom end vss
for {set k 0} {$k < 23} {incr k} {
    set xl [expr {$xs0 + 0.98 * $k - 0.23}]
    set xr [expr {$xl + 0.98 + 0.46}]
    if {$k % 2 == 0} {
        r metal1 $xl [expr {$yR + $lR / 2 + 0.2}] $xr [expr {$yR + $lR / 2 + 0.36}]
    } else {
        r metal1 $xl [expr {$yR - $lR / 2 - 0.36}] $xr [expr {$yR - $lR / 2 - 0.2}]
    }
}

# ---- b: INV_FB's drains and MS's drains, one Metal2 bus ------------------------------
set xb [expr {$x0 + 0.5}]
set yb0 5.4; set yb1 7.2
r metal2 [expr {$xb - 0.15}] $yb0 [expr {$xS + 7.6}] $yb1
v1 [expr {$xF - 0.415}] 6.3
r metal2 [expr {$xb - 0.15}] $yb0 [expr {$xb + 0.15}] [expr {$yPF + 0.15}]
r metal2 [expr {$xb - 0.15}] [expr {$yPF - 0.15}] [expr {$xF - 0.51}] [expr {$yPF + 0.15}]
v1 [expr {$xF - 0.64}] $yPF

# ---- MS: drains (odd strips) on the b bus, sources (even strips) on a vss bus ----------
set vy0 [expr {$yC - 4.4}]; set vy1 [expr {$yC - 1.0}]
for {set k 0} {$k <= 20} {incr k} {
    set x [expr {$xS + ($k - 10) * 0.83}]
    if {$k % 2 == 1} {
        r via1 [expr {$x - 0.1}] [expr {$yb0 + 0.1}] [expr {$x + 0.1}] [expr {$yb1 - 0.1}]
    } else {
        r via1 [expr {$x - 0.1}] [expr {$vy0 + 0.1}] [expr {$x + 0.1}] [expr {$vy1 - 0.1}]
    }
}
r metal2 [expr {$xS - 8.43}] $vy0 [expr {$xS + 8.43}] $vy1
# the outer source strips onto the p+ ring
r metal1 [expr {$xS - 8.89}] [expr {$yC - 4.93}] [expr {$xS - 8.17}] [expr {$yC + 4.93}]
r metal1 [expr {$xS + 8.17}] [expr {$yC - 4.93}] [expr {$xS + 8.89}] [expr {$yC + 4.93}]
# gates (s): one Metal2 bar along each contact row
r metal2 [expr {$xS - 8.0}] [expr {$yC + 5.075}] [expr {$xS + 8.0}] [expr {$yC + 5.365}]
r metal2 [expr {$xS - 8.0}] [expr {$yC - 5.365}] [expr {$xS + 8.0}] [expr {$yC - 5.075}]

# ---- s: RS's top end down to MS's top gate bar, and up into the MIM's Metal5 ---------
set xsl 35.25
r metal1 [expr {$xRS - 0.23}] [expr {$yRS + 4.2}] [expr {$xRS + 0.23}] [expr {$yRS + 4.74}]
v1 $xRS [expr {$yRS + 4.5}]
r metal2 [expr {$xRS - 0.23}] [expr {$yRS + 4.25}] [expr {$xsl + 0.25}] [expr {$yRS + 4.74}]
r metal2 [expr {$xsl - 0.25}] [expr {$yC + 5.075}] [expr {$xsl + 0.25}] [expr {$yRS + 4.74}]
stack $xsl 17.0 via4

# ---- vss: CT's S/D on its ring, the p+ rings joined, RT's and RS's bottom ends ---------
r metal1 [expr {$xC - 5.78}] [expr {$yC - 4.93}] [expr {$xC - 5.06}] [expr {$yC + 4.93}]
r metal1 [expr {$xC + 5.06}] [expr {$yC - 4.93}] [expr {$xC + 5.78}] [expr {$yC + 4.93}]
r metal1 [expr {$xF + 0.285}] [expr {$yNF - 2.0}] [expr {$xF + 0.9}] [expr {$yNF - 1.0}]
r metal1 [expr {$xA + 0.285}] [expr {$yNA - 1.0}] [expr {$xA + 0.9}] [expr {$yNA - 0.5}]
r metal1 [expr {$xF + 0.9}] 8.0 [expr {$xA - 0.9}] 8.6
r metal1 [expr {$xA + 0.9}] 8.0 [expr {$xC - 5.7}] 8.6
r metal1 [expr {$xC + 5.7}] 1.0 [expr {$xS - 8.8}] 11.0
set xs23 [expr {$xR + 11.5 * 0.98}]
r metal1 [expr {$xs23 - 0.23}] [expr {$yC + 5.51}] [expr {$xs23 + 0.23}] [expr {$yR - $lR / 2 - 0.2}]
r metal1 [expr {$xRS - 0.23}] [expr {$yC + 5.51}] [expr {$xRS + 0.23}] [expr {$yRS - 4.2}]

# ---- vdd: the ring's right bar up to a Metal5 island, TopVia1, a TopMetal1 tab ----------
set xv [expr {$x1 - 0.5}]; set yv 26.33
v1 $xv $yv
stack $xv $yv via4
r metal5 [expr {$xv - 0.31}] [expr {$yv - 0.31}] [expr {$xv + 0.31}] [expr {$yv + 0.31}]
r via5 [expr {$xv - 0.31}] [expr {$yv - 0.31}] [expr {$xv + 0.31}] [expr {$yv + 0.31}]
r metal6 [expr {$xv - 0.65}] [expr {$yM + 12.3 - 1.64}] [expr {$xM - 12.3}] [expr {$yM + 12.3}]

# ---- ports, on metal, in the schematic's order ----------------------------------------
pin vdd  1 metal1 [expr {$x0 + 0.3}] 26.45 [expr {$x1 - 1.2}] 27.05
pin a    2 metal2 [expr {$xA - 0.13}] 13.25 [expr {$xA + 0.13}] 14.25
pin trig 3 metal1 [expr {$xF + 0.3}] [expr {$yt - 0.15}] [expr {$xt - 0.3}] [expr {$yt + 0.15}]
pin b    4 metal2 [expr {$xb - 0.15}] 9.0 [expr {$xb + 0.15}] 10.0
pin s    5 metal2 [expr {$xsl - 0.25}] 18.0 [expr {$xsl + 0.25}] 19.0
pin vss  6 metal1 [expr {$xC + 5.7}] 3.0 [expr {$xS - 8.8}] 4.0

select top cell
puts "lois_fci: bbox [select bbox]"
gds write build/gds/lois_fci.gds
quit -noprompt
