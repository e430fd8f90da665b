# lois_fci: the feedback-control inverter (ports vdd a trig b vss), drawn in Magic.
# Run by scripts/layout.tcl from the project's root; writes build/gds/lois_fci.gds.
#
# Floorplan, left to right (um, cell origin at the lower left):
#   MCB (two 20 x 40 um halves stacked) | INV_FB | INV_A | RT (50 x 40 um segments)
# INV_FB and INV_A stand side by side in one orientation, PMOS above NMOS, in one
# 1 um ntap ring with a shared middle bar. b sits next to MCB, trig next to RT, so that
# the heavy node carries the long wire and the fast node the short ones.
# Metal: device strips and rings on Metal1, gates and crossings on Metal2.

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
proc pin {name n layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $n
    select clear
}

# ---- placement -------------------------------------------------------------------
set xM 21.2          ;# MCB centre: its ring from x 0.35
set yM1 11.0         ;# lower MCB half
set yM2 33.0         ;# upper half, rings 0.71 um apart
set xF 46.05         ;# INV_FB: 1.5 um from MCB's p+ ring to the ntap ring's n-well
set xA 49.05         ;# INV_A: 3 um pitch, the ntap middle bar between the two PMOS
set yPA 36.3         ;# MPA (w 10); ntap ring 29.5 .. 43.0
set yPF 33.3         ;# MPF (w 4), gate contact level with MPA's
set yNF 21.76        ;# MNF (w 10); p+ ring top 1.3 um below the ntap ring's n-well (trig runs there)
set yNA 25.26       ;# MNA (w 3), gate contact level with MNF's
set xR 77.52         ;# RT centre: its p+ ring 1 um from INV_A's n-well
set yR 22.0

# hv devices: S/D strips on Metal1 only; gate contact with via1, PMOS below, NMOS at both
# ends (with one end only the generator puts the p+ ring 0.22 um from the gate, pSD.j1).
set mos {l 0.45 nf 1 viasrc 0 viadrn 0}
dev mpa sg13_hv_pmos $xA $yPA w 10 {*}$mos guard 0 topc 0 botc 1
dev mpf sg13_hv_pmos $xF $yPF w 4  {*}$mos guard 0 topc 0 botc 1
dev mna sg13_hv_nmos $xA $yNA w 3  {*}$mos guard 1 topc 1 botc 1
dev mnf sg13_hv_nmos $xF $yNF w 10 {*}$mos guard 1 topc 1 botc 1
# MCB 40 x 40 um as two 20 um wide halves: the generator refuses a finger over 29 um
# (latch-up tap distance); LVS merges the two parallel halves.
dev mcb1 sg13_hv_nmos $xM $yM1 w 20 l 40 nf 1 viasrc 0 viadrn 0 guard 1 topc 1 botc 1
dev mcb2 sg13_hv_nmos $xM $yM2 w 20 l 40 nf 1 viasrc 0 viadrn 0 guard 1 topc 1 botc 1
# RT 2000 um: 50 straight segments of 40 um, joined end to end on Metal1 below. No guard
# ring: its contacts would sit inside the EXTBlock that covers the cell's pSD (Rppd.c).
dev rt rppd $xR $yR w 0.5 l 40 nx 50 bar 0 vias 0 guard 0

# ---- ntap ring (vdd), 1 um wide, around both PMOS, with a shared middle bar ----------
set x0 [expr {$xF - 2.0}]; set x1 [expr {$xA + 2.0}]
foreach {a b} [list $x0 [expr {$x0 + 1}] [expr {$xF + 1}] [expr {$xF + 2}] [expr {$x1 - 1}] $x1] {
    r hvnsubdiff $a 29.5 $b 43.0
    r hvnsubdiffcont [expr {$a + 0.1}] 29.6 [expr {$b - 0.1}] 42.9
}
foreach {a b} {29.5 30.5 42.0 43.0} {
    r hvnsubdiff $x0 $a $x1 $b
    r hvnsubdiffcont [expr {$x0 + 0.1}] [expr {$a + 0.1}] [expr {$x1 - 0.1}] [expr {$b - 0.1}]
}
r nwell [expr {$x0 - 0.7}] 28.8 [expr {$x1 + 0.7}] 43.7  ;# NW.e1: 0.62 around an hv tie
# PMOS sources (right strips) onto the ring
r metal1 [expr {$xF + 0.285}] 32.5 [expr {$xF + 1.1}] 33.5
r metal1 [expr {$xA + 0.285}] 35.0 [expr {$xA + 1.1}] 36.0

# the NMOS bottom gate contacts' Metal2 alone is under the minimum area (M2.d): enlarge it
r metal2 [expr {$xF - 0.13}] [expr {$yNF - 5.865}] [expr {$xF + 0.13}] [expr {$yNF - 5.075}]
r metal2 [expr {$xA - 0.13}] [expr {$yNA - 2.365}] [expr {$xA + 0.13}] [expr {$yNA - 1.575}]

# ---- a: INV_A's gates, Metal2 between the two gate contacts ---------------------------
r metal2 [expr {$xA - 0.13}] 26.835 [expr {$xA + 0.13}] 31.32

# ---- trig: INV_A's drains, INV_FB's gates, RT's first segment --------------------------
# drains: a Metal2 stub from each drain strip to a riser over the middle bar
set xt [expr {$xA - 1.5}]
r metal2 [expr {$xt - 0.15}] [expr {$yNA - 0.15}] [expr {$xA - 0.285}] [expr {$yNA + 0.15}]
v1 [expr {$xA - 0.415}] $yNA
r metal2 [expr {$xt - 0.15}] [expr {$yNA - 0.15}] [expr {$xt + 0.15}] 40.9
r metal2 [expr {$xt - 0.15}] 40.6 53.64 40.9
v1 [expr {$xA - 0.415}] 40.75
# INV_FB's gates: Metal2 between its contacts, Metal1 across the 2 um gap to the riser
r metal2 [expr {$xF - 0.13}] 26.835 [expr {$xF + 0.13}] 31.32
r metal1 [expr {$xF - 0.2}] 28.35 [expr {$xt + 0.15}] 28.65
v1 $xF 28.5
v1 $xt 28.5
# to RT's first segment (top end), over the vss riser on Metal2
set xs0 [expr {$xR - 24.01}]
r metal2 [expr {$xs0 - 0.13}] 40.6 [expr {$xs0 + 0.13}] 42.3
r metal1 [expr {$xs0 - 0.23}] 41.95 [expr {$xs0 + 0.23}] 42.36
v1 $xs0 42.13

# ---- RT segments in series: bottom joins after even segments, top joins after odd ----
for {set k 0} {$k < 49} {incr k} {
    set xl [expr {$xR - 24.01 + 0.98 * $k - 0.23}]
    set xr [expr {$xl + 0.98 + 0.46}]
    if {$k % 2 == 0} {
        r metal1 $xl [expr {$yR - 20.36}] $xr [expr {$yR - 20.2}]
    } else {
        r metal1 $xl [expr {$yR + 20.2}] $xr [expr {$yR + 20.36}]
    }
}
# last segment's top end (vss): a Metal1 bus above the top ends, back to a riser left of RT
set xs49 [expr {$xR + 24.01}]
r metal1 [expr {$xs49 - 0.23}] [expr {$yR + 20.2}] [expr {$xs49 + 0.23}] 43.4
r metal1 52.3 43.0 [expr {$xs49 + 0.23}] 43.4
r metal1 52.3 23.6 52.7 43.4

# ---- b: INV_FB's drains and MCB's gates ------------------------------------------------
set xb [expr {$xF - 1.5}]
r metal2 [expr {$xb - 0.15}] 33.15 [expr {$xF - 0.285}] 33.45
v1 [expr {$xF - 0.415}] 33.3
# MNF's drain stub runs on at the lower MCB gate bar's height straight into that bar
r metal2 [expr {$xM + 19.6}] 21.075 [expr {$xF - 0.285}] 21.365
v1 [expr {$xF - 0.415}] 21.22
r metal2 [expr {$xb - 0.15}] 21.075 [expr {$xb + 0.15}] 33.45
# the two MCB gate bars joined at their right ends
r metal2 [expr {$xM + 19.6}] 21.075 [expr {$xM + 19.89}] 43.365

# ---- vss: MCB's drain and source strips onto its rings, rings joined ------------------
foreach y0 [list $yM1 $yM2] {
    r metal1 [expr {$xM - 20.7}] [expr {$y0 - 2}] [expr {$xM - 20.15}] [expr {$y0 + 2}]
    r metal1 [expr {$xM + 20.15}] [expr {$y0 - 2}] [expr {$xM + 20.7}] [expr {$y0 + 2}]
}
foreach xc [list [expr {$xM - 20.7}] [expr {$xM + 20.7}]] {
    r metal1 [expr {$xc - 0.08}] 21.4 [expr {$xc + 0.08}] 22.6
}
# NMOS sources (right strips) onto their p+ rings
r metal1 [expr {$xF + 0.285}] [expr {$yNF - 2.0}] [expr {$xF + 0.9}] [expr {$yNF - 1.0}]
r metal1 [expr {$xA + 0.285}] [expr {$yNA - 1.0}] [expr {$xA + 0.9}] [expr {$yNA - 0.5}]
r metal1 [expr {$xM + 20.62}] 17.5 [expr {$xF - 0.845}] 18.0
r metal1 [expr {$xF + 0.845}] 23.6 [expr {$xA - 0.845}] 24.1
r metal1 [expr {$xA + 0.845}] 23.6 52.7 24.1

# ---- ports, on metal, in the schematic's order ----------------------------------------
pin vdd  1 metal1 [expr {$x0 + 0.2}] 42.2 [expr {$x1 - 0.2}] 42.8
pin a    2 metal2 [expr {$xA - 0.13}] 29.0 [expr {$xA + 0.13}] 30.0
pin trig 3 metal1 [expr {$xF + 0.3}] 28.35 [expr {$xt - 0.3}] 28.65
pin b    4 metal2 [expr {$xb - 0.15}] 26.0 [expr {$xb + 0.15}] 27.0
pin vss  5 metal1 43.0 17.5 44.5 18.0

select top cell
gds write build/gds/lois_fci.gds
quit -noprompt
