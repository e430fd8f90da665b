# LOIS top cell: the five drawn leaves in one macro (ports vdd vss en_n), IHP SG13G2, Magic batch
# script. Run by scripts/layout.tcl from the project's root after the leaves' GDS are built; reads
# them read-only (their EXTBlock and nSD stay as scripts/extblock.py left them), places them by
# coordinates, draws the nets between them and writes build/gds/lois_clamp.gds and the LEF
# build/lef/lois_clamp.lef.
#
# Floorplan (um, the macro's lower left at 0 0, 103.61 wide):
#   y   0    .. 72.08   lois_bigfet: drain spine (vdd) on the left, source spine (vss) on the right,
#                       the gate bus's Metal2 column under the drain spine
#   y  72.6  .. 86.93   lois_drv, mirrored, so that its g trunk (Metal2, 4 um) stands on the gate
#                       column: g's route is the trunk and a 1.49 um Metal2 bridge (R34, R16)
#   y  87.63 .. 115.58  lois_fci on the left, lois_rc turned 90 degrees on the right (87.63 .. 119.79)
#   y 116.28 .. 134.9   lois_keep over lois_fci, its s port straight over lois_fci's s stack
# Supplies: vdd and vss are TopMetal2 over the BigFET's drain and source spines (the pins, where
# a power grid or pad ring lands: the ESD path runs from them into the spines and has no top-level
# metal in series), continued up the macro's left and right edges as the core's supply straps;
# via stacks take them down to each leaf. Nets between leaves: a on Metal3, b on Metal5 (with
# Metal3 and Metal4 at its ends), trig, s and g on Metal4 (g's drop onto the trunk in Metal3),
# en_n on Metal2 to its pin at the macro's left edge.
#
# Printed from this geometry (the resistance model is layout/strap_res.tcl, 125 C):
#   - the metal of the ESD path between the pins and the BigFET's ports (none drawn here), and
#     the ESD path's total with the BigFET's own figure (budget 0.15 ohm);
#   - g's route: the driver's trunk from its g bus to the cell's edge, the bridge, and the gate
#     column fed at its top end instead of its middle, with the rest of the BigFET's gate bus
#     (budget 2 ohm);
#   - the driver's vdd feed: the TopMetal2 strap from the vdd pin and the via stack down to its
#     bus (the driver's gate current flows there; the other leaves draw microamps).

source layout/strap_res.tcl

drc off
units microns
gds readonly true
foreach leaf {bigfet drv fci rc keep} { gds read build/gds/lois_$leaf.gds }
load lois_clamp -silent

proc r {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}
# a leaf's origin at (x, y), turned by orient (Magic's getcell: "" none, h mirrored in x, 270
# turned a quarter anticlockwise)
proc place {leaf orient x y} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell lois_$leaf child 0 0 parent $x $y
    } else {
        getcell lois_$leaf $orient child 0 0 parent $x $y
    }
}
# Metal names of the stack, bottom up, and the via above each.
set metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
set vias   {via1 via2 via3 via4 via5 via6}
# A single cut of the via above metal lo, at (x, y), with pads on both metals: 0.6 um squares
# (Mn.d, the least area) on Metal2..Metal5.
# With lopad 0 the lower metal gets no pad (a landing on a leaf's narrow strip).
proc cut {lo x y {pad 0.3} {lopad 1}} {
    global metals vias
    set i [lsearch $metals $lo]
    r [lindex $vias $i] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    foreach m [list $lo [lindex $metals [expr {$i + 1}]]] {
        if {$m eq "metal1" || ($m eq $lo && !$lopad)} continue
        r $m [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
}
# Cuts from metal lo up to metal hi at (x, y), one a level.
proc drop {lo hi x y {lopad 1}} {
    global metals
    set i0 [lsearch $metals $lo]
    for {set i $i0} {$i < [lsearch $metals $hi]} {incr i} {
        cut [lindex $metals $i] $x $y 0.3 [expr {$i > $i0 || $lopad}]
    }
}
# A supply stack over the rectangle: every metal from lo to hi, and a full via array between
# each pair (Magic lays the cuts inside with its own borders).
proc stack {lo hi x0 y0 x1 y1} {
    global metals vias
    set i0 [lsearch $metals $lo]; set i1 [lsearch $metals $hi]
    for {set i $i0} {$i <= $i1} {incr i} { r [lindex $metals $i] $x0 $y0 $x1 $y1 }
    for {set i $i0} {$i < $i1} {incr i} {
        set v [lindex $vias $i]
        # TopVia1 and TopVia2 sit farther in (their metal enclosures, TV1.d and TV2.c/d)
        set in [expr {$v eq "via6" ? 0.0 : ($v eq "via5" ? 0.35 : 0.1)}]
        r $v [expr {$x0 + $in}] [expr {$y0 + $in}] [expr {$x1 - $in}] [expr {$y1 - $in}]
    }
}
proc pin {name n layer x0 y0 x1 y1} {
    r $layer $x0 $y0 $x1 $y1
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make $n
    port use [expr {$name eq "en_n" ? "signal" : ($name eq "vss" ? "ground" : "power")}]
    port class [expr {$name eq "en_n" ? "input" : "inout"}]
    select clear
}

# ---- placement ------------------------------------------------------------------------------
# Leaf outlines (from their GDS): bigfet -9.8 -1.07 .. 93.1 71.01; drv 103.61 x 14.33;
# fci 38.195 x 27.95; rc 32.16 x 62.76; keep 22.4 x 18.62.
set W    103.61
set yD   72.6     ;# drv: its n-well 0.79 um over the BigFET's top ptap ring (NW.e), markers 0.52 apart
set yR   87.63    ;# fci and rc: 0.7 um over the driver's n-well
set xK   15.44    ;# keep: its s port (x 19.81) over fci's s stack (x 35.25)
set yK   116.28   ;# keep: 0.7 um over fci
place bigfet "" 9.8 1.07
place drv    h  $W $yD      ;# x -> W - x: the g trunk at x 0 .. 4
place fci    "" 0 $yR
place rc     270 $W $yR     ;# (x, y) -> (W - y, yR + x): R's vdd and vss ends on the right edge
place keep   "" $xK $yK
set H [expr {$yK + 18.62}]
# positions inside the leaves, as macro coordinates
proc at_drv  {x y} { global W yD; return [list [expr {$W - $x}] [expr {$yD + $y}]] }
proc at_fci  {x y} { global yR; return [list $x [expr {$yR + $y}]] }
proc at_rc   {x y} { global W yR; return [list [expr {$W - $y}] [expr {$yR + $x}]] }
proc at_keep {x y} { global xK yK; return [list [expr {$xK + $x}] [expr {$yK + $y}]] }

# ---- supplies -------------------------------------------------------------------------------
# The BigFET's spines (TopMetal1 and TopMetal2, 7.9 um wide, y 0.27 .. 71.81 here) carry the ESD
# current; the pins lie on them. Above, TopMetal2 straps of the same width run up the edges: they
# carry the core's current only (tens of mA at most, the driver's), so the spines' width is ample
# and keeps them inside the macro's outline.
set spineD {0 0.27 7.9 71.81}
set spineS {95.0 0.27 102.9 71.81}
r metal7 0 0.27 7.9 [expr {$H - 0.3}]
r metal7 95.0 0.27 102.9 [expr {$H - 0.3}]
# lois_fci's vdd: the tab of its MIM's TopMetal1 plate (x 7 .. 12.8, y 25.51 .. 27.15 of the
# cell, too narrow for TopVia2) is widened to the left in TopMetal1 under the vdd strap, and
# reached there through TopVia2
set yp0 [lindex [at_fci 0 23.4] 1]; set yp1 [lindex [at_fci 0 27.15] 1]
stack metal6 metal7 1.5 $yp0 7.1 $yp1

# driver: its vdd bus (MPD's sources, Metal2) and vss bus (MN's sources) run along y 2.7 .. 6.3
# of the cell; a stack from each up to its strap
lassign [at_drv 0 2.8] - yb0; lassign [at_drv 0 6.2] - yb1
# (vdd: the Via2 array on the bus, x 4.9 .. 7.6, right of the g trunk; the metals above reach
# over the trunk and up the driver, y 73.5 .. 84.8 (TopMetal1 1.69 um over the spine), for more cuts: the driver's gate current
# comes this way)
set ys0 73.5; set ys1 84.8
stack metal2 metal3 4.9 $yb0 7.6 $yb1
stack metal3 metal7 0.4 $ys0 7.6 $ys1
stack metal2 metal7 95.5 $yb0 102.4 $yb1

# lois_rc's vdd (R's foot, a Metal1 pad at the cell's bottom left) and vss (a Metal1 strip along
# its bottom edge), both on the macro's right edge once turned.
lassign [at_rc 0.45 0.21] xv yv
r metal2 [expr {$xv - 0.3}] [expr {$yv - 0.35}] $W [expr {$yv + 0.35}]
cut metal1 $xv $yv 0.25
cut metal2 $xv $yv
cut metal3 $xv $yv
# vdd on Metal4 along the bottom of the row to a stack under the vdd strap
r metal4 2.8 [expr {$yv - 0.25}] [expr {$xv + 0.3}] [expr {$yv + 0.25}]
stack metal4 metal7 2.8 84.0 7.5 88.6

lassign [at_rc 21.0 0.21] xs ys          ;# R's vss end
lassign [at_rc 20.4 0.0] - ya; lassign [at_rc 22.3 0.5] xa yb
r metal2 $xa $ya $W $yb
cut metal1 $xs $ys 0.25
cut metal2 [expr {$W - 0.31}] [lindex [at_rc 21.6 0] 1]
r metal3 99.0 [expr {[lindex [at_rc 21.6 0] 1] - 0.3}] $W [expr {[lindex [at_rc 21.6 0] 1] + 0.3}]
stack metal3 metal7 96.0 [expr {[lindex [at_rc 21.6 0] 1] - 1.2}] 102.4 [expr {[lindex [at_rc 21.6 0] 1] + 1.2}]

# lois_fci's vss: the Metal1 block over the p+ ring's bottom bar at x 18.7 .. 20.8, y 1.08 .. 1.7
# of the cell, a Metal2 pad between the cell's Metal2 at the bottom, and a Metal3 rail along the
# bottom of the row to a stack under the vss strap
lassign [at_fci 19.5 1.39] xf yf
cut metal1 $xf $yf 0.2
r metal2 19.0 [lindex [at_fci 0 0.2] 1] 20.0 [lindex [at_fci 0 1.5] 1]
cut metal2 $xf [lindex [at_fci 0 0.5] 1]
set yv3 [lindex [at_fci 0 0.5] 1]
r metal3 [expr {$xf - 0.3}] [expr {$yv3 - 0.25}] 100.0 [expr {$yv3 + 0.25}]
r metal3 99.5 [expr {$yv3 - 0.25}] 100.0 92.0
stack metal3 metal7 96.0 91.0 102.4 93.4

# lois_keep's vss: MK1's source bar (Metal3, y 14.91 .. 15.31 of the cell); Metal4 east over
# lois_rc to a stack under the vss strap
lassign [at_keep 20.0 15.11] xk yk
cut metal3 $xk $yk
r metal4 [expr {$xk - 0.3}] [expr {$yk - 0.3}] 102.4 [expr {$yk + 0.3}]
stack metal4 metal7 96.0 [expr {$yk - 1.2}] 102.4 [expr {$yk + 1.2}]

# ---- g ---------------------------------------------------------------------------------------
# the driver's trunk (Metal2, x 0 .. 4, the driver's full height) onto the top of the BigFET's
# gate column (Metal2, x 0 .. 9.1, its top at 71.11): a 4 um Metal2 bridge
r metal2 0 70.9 4.0 [expr {$yD + 0.1}]
# lois_keep's g (its MK1 g bar, Metal3): Metal4 west along y 10.11 of the cell, down the macro's
# left side to the top of the trunk
lassign [at_keep 17.32 10.11] xg yg
cut metal3 $xg $yg
r metal4 1.7 [expr {$yg - 0.3}] [expr {$xg + 0.3}] [expr {$yg + 0.3}]
r metal4 1.7 86.0 2.3 [expr {$yg + 0.3}]
drop metal2 metal4 2.0 86.3

# ---- b ---------------------------------------------------------------------------------------
# the driver's b bar (Metal2 along the cell's bottom) up a Metal5 riser in the gap between fci and
# rc, a Metal3 stub into fci's b bus, and Metal5 east along rc's top edge into Mcap's gate strip
set xb 39.5
lassign [at_drv [expr {$W - $xb}] 2.09] - yb
drop metal2 metal5 $xb $yb
lassign [at_fci 35.0 6.3] xbf ybf
lassign [at_rc 31.97 15.0] xbr ybr
r metal5 [expr {$xb - 0.3}] [expr {$yb - 0.3}] [expr {$xb + 0.3}] [expr {$ybr + 0.3}]
r metal5 [expr {$xb - 0.3}] [expr {$ybr - 0.3}] [expr {$xbr + 0.3}] [expr {$ybr + 0.3}]
drop metal2 metal5 $xbr $ybr
drop metal3 metal5 $xb $ybf
cut metal2 $xbf $ybf
r metal3 [expr {$xbf - 0.3}] [expr {$ybf - 0.3}] [expr {$xb + 0.3}] [expr {$ybf + 0.3}]

# ---- a ---------------------------------------------------------------------------------------
# rc's a (Mcap's S/D riser, Metal2, x 16.78 .. 17.35 of the cell) to fci's a (INV_A's gates,
# Metal2 at x 6.15): Metal3, jogging down in the gap to run over fci under its s stack
lassign [at_rc 17.065 62.11] xar yar
lassign [at_fci 6.15 15.2] xaf yaf
cut metal2 $xar $yar
cut metal2 $xaf $yaf
r metal3 [expr {$xar - 0.25}] [expr {$yaf - 0.25}] [expr {$xar + 0.25}] [expr {$yar + 0.25}]
r metal3 [expr {$xaf - 0.25}] [expr {$yaf - 0.25}] [expr {$xar + 0.25}] [expr {$yaf + 0.25}]

# ---- trig and s ------------------------------------------------------------------------------
# fci's trig (INV_A's drain stub, Metal2 at x 10.3) up Metal4 over fci and keep, east, and down
# onto keep's trig strip; fci's s stack (its Metal4 pad at x 35.25, y 16.7 .. 17.3) straight up
# in Metal4 onto keep's s strip. The landings on keep's strips sit above its vss bar (Metal3,
# y 4.39 .. 4.79 of the cell).
lassign [at_fci 10.3 12.1] xtf ytf
lassign [at_keep 21.47 5.32] xtk ytk
lassign [at_keep 19.81 5.32] xsk ysk
lassign [at_fci 35.25 16.7] xsf ysf
drop metal2 metal4 $xtf $ytf
drop metal2 metal4 $xtk $ytk 0
drop metal2 metal4 $xsk $ysk 0
set ytr [expr {$ytk + 1.7}]
r metal4 [expr {$xtf - 0.3}] [expr {$ytf - 0.3}] [expr {$xtf + 0.3}] [expr {$ytr + 0.3}]
r metal4 [expr {$xtf - 0.3}] [expr {$ytr - 0.3}] [expr {$xtk + 0.3}] [expr {$ytr + 0.3}]
r metal4 [expr {$xtk - 0.3}] [expr {$ytk - 0.3}] [expr {$xtk + 0.3}] [expr {$ytr + 0.3}]
r metal4 [expr {$xsf - 0.3}] $ysf [expr {$xsf + 0.3}] [expr {$ysk + 0.3}]

# ---- en_n: keep's en_n pad (Metal1, its lower left) through Via1 to Metal2, and Metal2 west in
# the gap between fci and keep to the pin at the macro's left edge
lassign [at_keep 0.45 0.21] xe ye
cut metal1 $xe $ye 0.3
r metal2 0 115.0 [expr {$xe + 0.3}] 115.9
r metal2 [expr {$xe - 0.3}] 115.0 [expr {$xe + 0.3}] [expr {$ye + 0.3}]

# ---- pins: vdd and vss on TopMetal2 over the spines, en_n on Metal2 ---------------------------
pin vdd  1 metal7 {*}$spineD
pin vss  2 metal7 {*}$spineS
pin en_n 3 metal2 0 115.0 1.0 115.9

# ---- resistances at 125 C, from the geometry above and the BigFET's printed figures ----------
# The BigFET's lines come from its own script's run (build/gds/lois_bigfet.log, `make layout`).
set f [open build/gds/lois_bigfet.log]; set bflog [read $f]; close $f
if {![regexp {ESD path metal resistance at 125 C: drain ([0-9.]+) ohm, source ([0-9.]+) ohm} \
          $bflog -> bf_d bf_s]
    || ![regexp {gate bus resistance at 125 C: ([0-9.]+) ohm \(Metal2 column ([0-9.]+),} \
             $bflog -> bf_bus bf_col]} {
    error "build/gds/lois_bigfet.log lacks the BigFET's ESD path or gate bus line"
}
# ESD path: the pins are this cell's TopMetal2 over the spines, which the BigFET's figures end
# at (each spine fed along its length, its port at the middle); no metal of the top lies in
# series, so the top adds 0 ohm and the path is the BigFET's.
set top_d 0.0; set top_s 0.0
set esd [expr {$bf_d + $bf_s + $top_d + $top_s}]
puts [format "lois_clamp: ESD path metal at 125 C: top vdd strap %.4f ohm, top vss strap %.4f ohm\
 (the pins lie on the BigFET's spines); with the BigFET's drain %.4f and source %.4f: total\
 %.4f ohm, budget 0.15 ohm: %s" $top_d $top_s $bf_d $bf_s $esd \
          [expr {$esd <= 0.15 ? "within" : "OVER"}]]
# g's route. The BigFET's gate column (Metal2, 9.1 um wide, 70.84 um long: layout/lois_bigfet.tcl)
# was taken fed at its middle ('centre'); the top feeds it at its top end, so it is 'spread'
# here, and the rest of the BigFET's gate bus is kept. The column's printed figure must be the
# one this geometry gives, or the BigFET has changed under this script.
set col_c [strap_res::at_temp [strap_res::strap m2 70.84 9.1 centre] 125]
if {abs($col_c - $bf_col) > 0.00006} {
    error "the BigFET's gate column reads $bf_col ohm, not [format %.4f $col_c]: its geometry changed"
}
set col_t  [strap_res::at_temp [strap_res::strap m2 70.84 9.1 spread] 125]
# the driver's trunk (Metal2, 4 um wide) from the middle of its g bus (9.9 um up the cell) to the
# cell's bottom edge, end to end; the bridge (4 um wide) from there to the column's top, 1.49 um
set trunk  [strap_res::at_temp [strap_res::strap m2 9.9 4.0 end] 125]
set bridge [strap_res::at_temp [strap_res::strap m2 [expr {$yD - 71.11}] 4.0 end] 125]
set g_rest [expr {$bf_bus - $bf_col}]
set g_tot  [expr {$trunk + $bridge + $col_t + $g_rest}]
set g_tot4 [format %.4f $g_tot]
puts [format "lois_clamp: g route at 125 C: driver trunk %.4f, bridge %.4f, gate column fed at its\
 top %.4f, rest of the gate bus %.4f ohm" $trunk $bridge $col_t $g_rest]
puts "lois_clamp: g route and gate bus at 125 C: total $g_tot4 ohm, budget 2 ohm:\
 [expr {$g_tot <= 2.0 ? "within" : "OVER"}]"
# The core's supply: TopMetal2 from the top of the vdd pin (y 71.81) up to the middle of the
# driver's vdd stack, and the stack's cuts down to its bus (the driver's gate current flows here).
set ymid [expr {($ys0 + $ys1) / 2}]
set wv [expr {7.6 - 0.4}]; set hv [expr {$ys1 - $ys0}]
set feed [strap_res::at_temp [strap_res::series \
    [strap_res::strap tm2 [expr {$ymid - 71.81}] 7.9 end] \
    [strap_res::vias topvia2 [strap_res::cuts topvia2 $wv $hv]] \
    [strap_res::vias topvia1 [strap_res::cuts topvia1 [expr {$wv - 0.7}] [expr {$hv - 0.7}]]] \
    [strap_res::vias via4 [strap_res::cuts via4 [expr {$wv - 0.2}] [expr {$hv - 0.2}]]] \
    [strap_res::vias via3 [strap_res::cuts via3 [expr {$wv - 0.2}] [expr {$hv - 0.2}]]] \
    [strap_res::vias via2 [strap_res::cuts via2 2.5 [expr {$yb1 - $yb0 - 0.2}]]]] 125]
puts [format "lois_clamp: driver's vdd feed at 125 C: %.4f ohm (TopMetal2 strap and via stack)" $feed]

select top cell
puts [format "lois_clamp: outline %.2f x %.2f um" $W $H]
gds write build/gds/lois_clamp.gds
file mkdir build/lef
lef write build/lef/lois_clamp.lef -toplayer -hide
# the LEF says what made it
set f [open build/lef/lois_clamp.lef]; set lef [read $f]; close $f
set f [open build/lef/lois_clamp.lef w]
puts -nonewline $f "# lois_clamp.lef: generated by layout/lois_clamp.tcl (Magic's lef write, `make layout`);\n# do not edit. Pins: vdd and vss on TopMetal2 over the BigFET's spines, en_n on Metal2.\n$lef"
close $f
quit -noprompt
