# LOIS BigFET layout: 600 fingers of sg13_hv_nmos, 10 um by 0.45 um, ports d g s.
#
# Six rows of two 50-finger devices (M1..M12 of the schematic), each pair abutted on a shared
# drain diffusion, so a row is 100 fingers with 101 alternating drain and source diffusions.
# A ptap row (s) lies between finger rows and a ptap ring around the array: no N+ is more than
# 5.7 um from a substrate tie (LU.b asks for 20 um).
#
# ESD path: every source/drain diffusion has the generator's Metal1 and Metal2 strips; Via2
# takes each strip up to Metal3 bars that run along the rows, one half-row to a net. Rows
# alternate which half is drain, so facing halves of neighbouring rows share one bar:
# S D S D S D S from the bottom. Each bar is stacked Metal3 to TopMetal1 with full via arrays.
# The drain bars run left into a TopMetal1 + TopMetal2 spine (port d), the source bars right
# into another (port s). Gates: Metal1 bars over the poly contacts at both ends of every row,
# each under a Metal2 lane along the row with Via1 all along; the lanes run left into a Metal2
# column under the drain spine (port g, at its middle).
#
# Run by scripts/layout.tcl (Magic in batch from the project's root); prints the ESD path's
# metal resistance at 125 C and the resistance from port g to the gate fingers, from the geometry
# drawn here (model in layout/strap_res.tcl); layout/lois_clamp.tcl adds g's route from the driver.

source layout/strap_res.tcl

drc off
load lois_bigfet -silent
units microns
box values 0 0 0 0

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# ---- Array geometry (um). Device cell from the generator: 0.83 um finger pitch, diffusion
# strips 0.3 wide at x = 0.83 j, Metal1 strips y 0.44..10.3, Metal2 strips x +0.05..+0.25,
# y 0.4..10.34, 24 Via1 a strip, gate poly contacts in Metal1 at y 0.045..0.255 and
# 10.485..10.695, cell 10.74 tall.
set nf     50
set px     0.83
set hcell  10.74
set ndev   [expr {2 * $nf}]                 ;# fingers a row
set nstrip [expr {$ndev + 1}]               ;# diffusion strips a row, even ones are drain
set wrow   [expr {$ndev * $px + 0.3}]       ;# 83.3 um
set rows   6
# 1.1 um between rows: 0.3 poly to ptap, a 0.5 um ptap, 0.3 ptap to the next row's poly.
set py     [expr {$hcell + 1.1}]            ;# 11.84 um row pitch
proc rowy {k} { global py; return [expr {$k * $py}] }

# ---- Devices: M(2k+1) on the left; M(2k+2) starts 50 pitches over, so that its first drain
# diffusion is the last one of M(2k+1).
for {set k 0} {$k < $rows} {incr k} {
    foreach side {0 1} {
        set x [expr {$side * $nf * $px}]
        box values $x [rowy $k] $x [rowy $k]
        # viagate 0: no Metal2 pad on each poly contact (1,200 islands under Metal2's
        # minimum area, M2.d); the gate bus joins the contacts in Metal1.
        magic::gencell sg13g2::sg13_hv_nmos M[expr {2 * $k + $side + 1}] \
            w 10 l 0.45 nf $nf guard 0 viagate 0
    }
}

# ---- Substrate ties (s). A ptap row under each finger row and one above the last
# (k = 0 and k = rows are the ring's bottom and top), the ring's sides at x < 0 and
# x > wrow, outside the gate strips. ptap 0.5 um wide, one contact row, Metal1 0.4 um.
set xr0 -2.2                                ;# ring's left diffusion edge
set xr1 [expr {$wrow + 2.2}]                ;# ring's right diffusion edge (85.5)
proc ptap_h {x0 x1 yc} {
    rect hvpsd $x0 [expr {$yc - 0.25}] $x1 [expr {$yc + 0.25}]
    rect m1 [expr {$x0 + 0.05}] [expr {$yc - 0.2}] [expr {$x1 - 0.05}] [expr {$yc + 0.2}]
    rect hvpsc [expr {$x0 + 0.07}] [expr {$yc - 0.08}] [expr {$x1 - 0.07}] [expr {$yc + 0.08}]
}
proc ptap_v {xc y0 y1} {
    rect hvpsd [expr {$xc - 0.25}] $y0 [expr {$xc + 0.25}] $y1
    rect m1 [expr {$xc - 0.2}] [expr {$y0 + 0.05}] [expr {$xc + 0.2}] [expr {$y1 - 0.05}]
    rect hvpsc [expr {$xc - 0.08}] [expr {$y0 + 0.07}] [expr {$xc + 0.08}] [expr {$y1 - 0.07}]
}
for {set k 0} {$k <= $rows} {incr k} {
    ptap_h $xr0 $xr1 [expr {[rowy $k] - 0.55}]
}
set yring0 [expr {[rowy 0] - 0.8}]
set yring1 [expr {[rowy $rows] - 0.3}]
ptap_v [expr {$xr0 + 0.25}] $yring0 $yring1
ptap_v [expr {$xr1 - 0.25}] $yring0 $yring1

# ---- Drain and source bars. Bar b runs from the middle of row b-1 to the middle of row b
# (bar 0 from the bottom ring, bar 6 to the top ring); even bars are s, odd bars d. 1.7 um
# between bars: TopMetal1 asks 1.64 (TM1.b), Metal3..5 0.6 beside a bar over 10 um (Mn.f).
set gap 1.7
set bx0 -0.2                                ;# Metal3..5 bars: 0.2 um past the outer strips
set bx1 [expr {$wrow + 0.2}]
set ybar {}
for {set b 0} {$b <= $rows} {incr b} {
    set lo [expr {$b == 0 ? $yring0 : [rowy [expr {$b - 1}]] + $hcell / 2 + $gap / 2}]
    set hi [expr {$b == $rows ? $yring1 : [rowy $b] + $hcell / 2 - $gap / 2}]
    lappend ybar [list $lo $hi]
}
proc bar_net {b} { return [expr {$b % 2 ? "d" : "s"}] }
# A drain bar lies over the top half of even rows and the bottom half of odd rows.
proc half_net {k half} { return [expr {($k + ($half eq "top")) % 2 ? "d" : "s"}] }

# Spines, TopMetal1 and TopMetal2 with a full TopVia2 array, 7.9 um wide, 1.7 um clear of
# the other net's bars; d on the left, s on the right.
set spine_w 7.9
set sx(d) [list [expr {$bx0 - $gap - $spine_w}] [expr {$bx0 - $gap}]]
set sx(s) [list [expr {$bx1 + $gap}] [expr {$bx1 + $gap + $spine_w}]]

# Via counts of the drawn arrays, per net, for the resistance below.
foreach n {d s} { foreach v {via2 via3 via4 topvia1} { set cut($n,$v) 0 } }
set tm1bars(d) {}
set tm1bars(s) {}

for {set b 0} {$b <= $rows} {incr b} {
    lassign [lindex $ybar $b] lo hi
    set n [bar_net $b]
    foreach l {m3 m4 m5} { rect $l $bx0 $lo $bx1 $hi }
    # TopMetal1 runs on into this net's spine.
    set t0 [expr {$n eq "d" ? [lindex $sx(d) 0] : $bx0}]
    set t1 [expr {$n eq "s" ? [lindex $sx(s) 1] : $bx1}]
    rect m6 $t0 $lo $t1 $hi
    # Via3 and Via4 0.15 um inside the bar; TopVia1 0.35 inside, which leaves TopMetal1's
    # 0.42 um around each cut (TV1.d) with Magic's 0.1 um border.
    rect via3 [expr {$bx0 + 0.15}] [expr {$lo + 0.15}] [expr {$bx1 - 0.15}] [expr {$hi - 0.15}]
    rect via4 [expr {$bx0 + 0.15}] [expr {$lo + 0.15}] [expr {$bx1 - 0.15}] [expr {$hi - 0.15}]
    rect via5 [expr {$bx0 + 0.35}] [expr {$lo + 0.35}] [expr {$bx1 - 0.35}] [expr {$hi - 0.35}]
    foreach {v inset} {via3 0.15 via4 0.15 topvia1 0.35} {
        incr cut($n,$v) [strap_res::cuts $v [expr {$bx1 - $bx0 - 2 * $inset}] \
                             [expr {$hi - $lo - 2 * $inset}]]
    }
    # TopMetal1 length over the strips (current enters along it) and from there to the spine.
    set into [expr {$n eq "d" ? $bx0 - [lindex $sx(d) 1] : [lindex $sx(s) 0] - $bx1}]
    lappend tm1bars($n) [list [expr {$bx1 - $bx0}] $into [expr {$hi - $lo}]]
}

# Via2 from each diffusion strip's Metal2 to the bar over it, 0.1 um inside the bar and 0.1
# inside the strip's ends.
for {set k 0} {$k < $rows} {incr k} {
    set y [rowy $k]
    foreach half {bottom top} {
        set n [half_net $k $half]
        if {$half eq "bottom"} {
            set y0 [expr {$y + 0.5}]
            set y1 [expr {$y + $hcell / 2 - $gap / 2 - 0.1}]
        } else {
            set y0 [expr {$y + $hcell / 2 + $gap / 2 + 0.1}]
            set y1 [expr {$y + 10.24}]
        }
        for {set j [expr {$n eq "d" ? 0 : 1}]} {$j < $nstrip} {incr j 2} {
            set x [expr {$j * $px}]
            rect via2 [expr {$x + 0.05}] $y0 [expr {$x + 0.25}] $y1
            incr cut($n,via2) [strap_res::cuts via2 0.2 [expr {$y1 - $y0}]]
        }
    }
}

# Source to the substrate ties: Via1 and Via2 along the ptap rows under source bars
# (k = 2, 4 and the top ring), within the strips' span.
for {set k 2} {$k <= $rows} {incr k 2} {
    set yc [expr {[rowy $k] - 0.55}]
    rect m2 0.2 [expr {$yc - 0.2}] [expr {$wrow - 0.2}] [expr {$yc + 0.2}]
    rect via1 0.2 [expr {$yc - 0.15}] [expr {$wrow - 0.2}] [expr {$yc + 0.15}]
    rect via2 0.2 [expr {$yc - 0.15}] [expr {$wrow - 0.2}] [expr {$yc + 0.15}]
}

foreach n {d s} {
    lassign $sx($n) x0 x1
    rect m6 $x0 $yring0 $x1 $yring1
    rect m7 $x0 $yring0 $x1 $yring1
    # TopVia2 over the whole spine: Magic's 0.5 um border is the 0.5 um that TV2.c/d ask.
    rect via6 $x0 $yring0 $x1 $yring1
    set cut($n,topvia2) [strap_res::cuts topvia2 $spine_w [expr {$yring1 - $yring0}]]
}

# ---- Gate bus (g). The budget: port g to the gate fingers, with g's route in the top cell,
# <= 2 ohm at 125 C (R34); Metal1 bars fed at the row ends from 0.6 um Metal2 strips and a
# 0.5 um bar to a middle port made 8.4 ohm. Now lane k runs along the gap between rows k-1 and
# k (k = 0: over the bottom ring, k = rows: under the top ring) from x = 0 to the last finger,
# and all lanes run left into a Metal2 column under the drain spine, inside the cell's outline.
# Heights from rowy(k): row k-1's strips end at -1.5 (Metal2) and its top poly contacts lie at
# -1.355..-1.145 (Metal1), the ptap Metal1 at -0.75..-0.35, row k's strips start at 0.4
# (Metal2) and 0.44 (Metal1) and its bottom poly contacts lie at 0.045..0.255.
set xg0 -1.3                                ;# Metal1 bars' left end, 0.45 clear of the ring
set xgb [expr {$wrow + 0.3}]                ;# Metal1 bars' right end
set xc0 [lindex $sx(d) 0]                   ;# column: under the drain spine, 9.1 um wide
set xc1 -0.7                                ;# (under 10 um: M2.f), 0.75 clear of the strips
set xl1 [expr {$wrow + 0.2}]                ;# lanes' right end, past the last Via1
# Metal1 bars 0.385 wide: 0.185 from the strips' ends, 0.23 from the 0.4 um ptap Metal1
# (M1.e asks 0.22 beside Metal1 over 0.3 um wide).
set mb_bot {-0.12 0.255}
set mb_top {-1.355 -0.98}
# Metal2 lanes 0.22 from the strips' ends. Beside the 0.4 um source-to-tie Metal2 of ptap rows
# 2, 4 and the top ring (M2.e asks 0.24 there) a lane is a lower and an upper part.
proc has_tie {k} { global rows; return [expr {$k % 2 == 0 && $k >= 2 && $k <= $rows}] }
# Via1 rows 0.2 tall (cuts of 0.19 with Magic's 0.005 border), 0.045 inside every lane part and
# at least 0.065 inside its bar.
set v_bot {-0.06 0.14}
set v_top {-1.24 -1.04}
set yc0 $yring0                             ;# column: from the bottom lane to the top one
set yc1 [expr {[rowy $rows] - 1.0}]
set lanes {}                                ;# {Metal2 width, Metal1 bars} of each lane
set nv1 0                                   ;# Via1 cuts of all lanes
for {set k 0} {$k <= $rows} {incr k} {
    set y [rowy $k]
    if {$k == 0} {
        set parts [list [list [expr {$yring0 - $y}] 0.18]]
    } elseif {[has_tie $k] && $k == $rows} {
        set parts {{-1.28 -1.0}}
    } elseif {[has_tie $k]} {
        set parts {{-1.28 -1.0} {-0.10 0.18}}
    } else {
        set parts {{-1.28 0.18}}
    }
    set w2 0.0
    foreach part $parts {
        lassign $part a b
        rect m2 $xc0 [expr {$y + $a}] $xl1 [expr {$y + $b}]
        set w2 [expr {$w2 + $b - $a}]
    }
    set nbars 0
    foreach {there mb vb} [list [expr {$k > 0}] $mb_top $v_top [expr {$k < $rows}] $mb_bot $v_bot] {
        if {!$there} continue
        rect m1 $xg0 [expr {$y + [lindex $mb 0]}] $xgb [expr {$y + [lindex $mb 1]}]
        rect via1 0 [expr {$y + [lindex $vb 0]}] $wrow [expr {$y + [lindex $vb 1]}]
        incr nv1 [strap_res::cuts via1 $wrow [expr {[lindex $vb 1] - [lindex $vb 0]}]]
        incr nbars
    }
    lappend lanes [list $w2 $nbars]
}
rect m2 $xc0 $yc0 $xc1 $yc1

# ---- Ports, on the top strap metal for d and s, on the gate bus's Metal2 for g.
proc port_label {name layer x y idx} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make $idx
}
set ymid [expr {($yring0 + $yring1) / 2}]
port_label d m7 [expr {[lindex $sx(d) 0] + $spine_w / 2}] $ymid 1
port_label g m2 [expr {($xc0 + $xc1) / 2}] [expr {($yc0 + $yc1) / 2}] 2
port_label s m7 [expr {[lindex $sx(s) 0] + $spine_w / 2}] $ymid 3

# ---- ESD path metal resistance, from the finger contacts to the ports, per net:
# diffusion strips (Metal1 and Metal2 side by side, current entering along the whole strip and
# leaving at one end: 'spread', which overstates the half-strip that the Via2 cover), Via1
# (all 24 of each strip), Via2, Via3, Via4, TopVia1 (all cuts of the net), TopMetal1 bars
# (spread along the strips' span, then end-fed into the spine; Metal3..5 beside them are left
# out), TopVia2 into TopMetal2, and the spine (TopMetal1 beside TopMetal2, current entering
# along it and the port at its middle: 'centre'). Parts of a level are in parallel, levels in
# series.
proc net_res {n nstrips} {
    global cut tm1bars sx yring0 yring1
    set strip [strap_res::parallel [strap_res::strap m1 9.86 0.3 spread] \
                   [strap_res::strap m2 9.94 0.2 spread]]
    set bars {}
    foreach bar $tm1bars($n) {
        lassign $bar along into h
        lappend bars [strap_res::series [strap_res::strap tm1 $along $h spread] \
                          [strap_res::strap tm1 $into $h end]]
    }
    lassign $sx($n) x0 x1
    set ls [expr {$yring1 - $yring0}]
    set spine [strap_res::parallel [strap_res::strap tm1 $ls [expr {$x1 - $x0}] centre] \
                   [strap_res::strap tm2 $ls [expr {$x1 - $x0}] centre]]
    return [strap_res::at_temp [strap_res::series \
        [expr {$strip / $nstrips}] \
        [strap_res::vias via1 [expr {24 * $nstrips}]] \
        [strap_res::vias via2 $cut($n,via2)] \
        [strap_res::vias via3 $cut($n,via3)] \
        [strap_res::vias via4 $cut($n,via4)] \
        [strap_res::vias topvia1 $cut($n,topvia1)] \
        [strap_res::parallel {*}$bars] \
        [strap_res::vias topvia2 $cut($n,topvia2)] \
        $spine] 125]
}
set rd [net_res d [expr {$rows * ($nstrip + 1) / 2}]]
set rs [net_res s [expr {$rows * ($nstrip - 1) / 2}]]
puts [format "lois_bigfet: ESD path metal resistance at 125 C: drain %.4f ohm, source %.4f ohm, total %.4f ohm" \
          $rd $rs [expr {$rd + $rs}]]
foreach n {d s} {
    puts "lois_bigfet: $n cuts: Via2 $cut($n,via2), Via3 $cut($n,via3), Via4 $cut($n,via4),\
          TopVia1 $cut($n,topvia1), TopVia2 $cut($n,topvia2)"
}

# ---- Port g to the gate fingers, at 125 C (R34), from the geometry above, per piece:
# column (Metal2, port at its middle, the lanes drawing the current along it at seven even
# heights: 'centre'); lanes (each lane's Metal2 beside its Metal1 bars, joined by Via1 all
# along, so in parallel: end-fed over the 0.7 um from the column to the first finger, then
# 'spread' over the fingers; the lanes from the column 'shared' by their bars' contacts, 100 a
# bar, since the fingers' gates are alike sinks); Via1 (all cuts of the lanes, sharing evenly);
# the poly contacts (one at each end of each finger, 1,200 sharing evenly); the gate poly (each
# finger fed at both ends: 0.22 um of poly from each contact's centre to the channel, 'end', the
# two in parallel, and the 10 um over the channel, 'centre'; 600 in parallel). Pieces in series.
# The fingers' poly also joins neighbouring lanes; that is left out, which overstates the lanes.
# g's route from the driver is drawn in the top cell, layout/lois_clamp.tcl, which prints it with
# this bus (fed there at the column's top end).
set lane_rs {}
set mb_w [expr {[lindex $mb_bot 1] - [lindex $mb_bot 0]}]
foreach lane $lanes {
    lassign $lane w2 nbars
    set sheets [list [strap_res::strap m2 $wrow $w2 spread]]
    set ends [list [strap_res::strap m2 [expr {0 - $xc1}] $w2 end]]
    for {set b 0} {$b < $nbars} {incr b} {
        lappend sheets [strap_res::strap m1 $wrow $mb_w spread]
        lappend ends [strap_res::strap m1 [expr {0 - $xc1}] $mb_w end]
    }
    lappend lane_rs [expr {100 * $nbars}] \
        [strap_res::series [strap_res::parallel {*}$ends] [strap_res::parallel {*}$sheets]]
}
set nfing [expr {$rows * $ndev}]
set g_col   [strap_res::at_temp \
                 [strap_res::strap m2 [expr {$yc1 - $yc0}] [expr {$xc1 - $xc0}] centre] 125]
set g_lanes [strap_res::at_temp [strap_res::shared {*}$lane_rs] 125]
set g_via1  [strap_res::at_temp [strap_res::vias via1 $nv1] 125]
set g_cont  [strap_res::at_temp [strap_res::conts [expr {2 * $nfing}]] 125 poly]
set g_poly  [strap_res::at_temp [expr {([strap_res::poly 0.22 0.45 end] / 2.0 \
                                          + [strap_res::poly 10 0.45 centre]) / $nfing}] 125 poly]
set g_bus   [strap_res::series $g_col $g_lanes $g_via1 $g_cont $g_poly]
set g_bus4   [format %.4f $g_bus]
puts [format "lois_bigfet: gate bus resistance at 125 C: %s ohm (Metal2 column %.4f, lanes %.4f,\
 Via1 %.4f (%d cuts), poly contacts %.4f, gate poly %.4f)" \
          $g_bus4 $g_col $g_lanes $g_via1 $nv1 $g_cont $g_poly]

gds write build/gds/lois_bigfet.gds
quit -noprompt
