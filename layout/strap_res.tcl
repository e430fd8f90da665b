# ESD path metal resistance of a strap network, from its drawn geometry.
#
# Kit figures (IHP SG13G2 under $PDK_ROOT/ihp-sg13g2):
#   sheet resistance RPSQ and resistance a cut RPV:
#     libs.tech/parasitics/itf/sg13g2_typ.itf (CONDUCTOR and VIA lines)
#     Metal1 0.110, Metal2..Metal5 0.088, TopMetal1 0.018, TopMetal2 0.011 ohm/sq;
#     Via1..Via4 9, TopVia1 2.2, TopVia2 1.1 ohm a cut.
#   temperature coefficient: libs.tech/ngspice/models/resistors_mod.lib, subckt Rparasitic
#     (the kit's wire resistance, "aluminum"): TC1 = 0.00353 /K, TC2 = 0, about ngspice's
#     nominal 27 C. The ITF names no temperature; its figures are taken at that same 27 C.
#     The kit gives vias no coefficient of their own, so they get the metal's.
#   gate poly (salicided GatPoly) and its contacts to Metal1:
#     libs.tech/parasitics/itf/sg13g2_typ.itf line 40 (GatPoly RPSQ=7.0 ohm/sq) and line 53
#     (Cont from GatPoly to Metal1, RPV=15.0 ohm a cut); the kit's salicided poly resistor rsil
#     agrees (libs.tech/ngspice/models/resistors_mod.lib line 62, rshspec=7).
#     temperature: rsil's model, resistors_mod.lib lines 86..89: tc1 = 3100e-6 /K, tc2 = 0.3e-6 /K^2
#     for the sheet and the same two (tc1rc, tc2rc) for its contact ends, about r3_cmc's tnom of
#     27 C (libs.tech/verilog-a/r3_cmc/r3_cmc.va line 138; factor 1 + dT (tc1 + dT tc2), line 534).
#     The contacts take that contact-end coefficient.
#
# Current spreading (the model, stated per strap):
#   end     current enters at one end and leaves at the other: R = Rsh * L / W
#   spread  current enters evenly along the length and leaves at one end: R = Rsh * L / W / 3
#           (mean drop over the current carried, equal to the dissipation's I^2 R)
#   centre  current enters evenly along the length and leaves at its middle: two spread halves
#           in parallel, R = Rsh * L / W / 12
#   A via layer whose cuts share the current evenly: R = RPV / cuts.
#   shared  branches from one node, each feeding a fixed number of fingers (the gates draw their
#           charge as current sinks, every finger alike): R = sum(n_i^2 R_i) / (sum n_i)^2, the mean
#           drop over the fingers (equal to the dissipation's I^2 R); equal to 'parallel' only
#           where each R_i goes as 1 / n_i, and above it otherwise.
#
#   source layout/strap_res.tcl
#   strap_res::strap m3 100 10 end          ;# ohm at 27 C
#   strap_res::vias via2 10                 ;# ohm at 27 C
#   strap_res::at_temp [strap_res::series ...] 125
#   strap_res::poly 10 0.45 centre          ;# gate poly, ohm at 27 C
#   strap_res::conts 1200                   ;# poly contacts, ohm at 27 C
#   strap_res::at_temp [strap_res::series [strap_res::poly ...] [strap_res::conts ...]] 125 poly
#   strap_res::shared 100 1.9 200 1.2       ;# fingers and resistance of each branch
# Every proc raises an error on an unknown layer, mode or material, a length under 0, a width,
# count, finger count or resistance not above 0, or a word that is not a number.

namespace eval strap_res {
    variable rsh  [dict create m1 0.110 m2 0.088 m3 0.088 m4 0.088 m5 0.088 tm1 0.018 tm2 0.011]
    variable rvia [dict create via1 9.0 via2 9.0 via3 9.0 via4 9.0 topvia1 2.2 topvia2 1.1]
    variable tc1 0.00353
    variable tnom 27.0
    variable rpoly 7.0
    variable rcont 15.0
    variable tc1poly 3100e-6
    variable tc2poly 0.3e-6
    # Magic's cut arrays (ihp-sg13g2-cifout.tech, squares-grid border size space, um); an array
    # at least 1.42 um on each side (the 'large' via layers) takes the wider space.
    variable grid [dict create \
        via1 {0.005 0.19 0.22 0.29} via2 {0.005 0.19 0.22 0.29} \
        via3 {0.005 0.19 0.22 0.29} via4 {0.005 0.19 0.22 0.29} \
        topvia1 {0.1 0.42 0.42 0.42} topvia2 {0.5 0.9 1.06 1.06}]
}

proc strap_res::number {what x} {
    if {![string is double -strict $x]} { error "strap_res: $what '$x' is not a number" }
    return [expr {double($x)}]
}

proc strap_res::positive {what x} {
    set x [number $what $x]
    if {!($x > 0)} { error "strap_res: $what $x is not above 0" }
    return $x
}

proc strap_res::strap {layer length width {mode end}} {
    variable rsh
    if {![dict exists $rsh $layer]} { error "strap_res: unknown metal layer '$layer'" }
    return [sheet [dict get $rsh $layer] $length $width $mode]
}

# A sheet of rs ohm/sq, length by width, in one of the spreading modes above.
proc strap_res::sheet {rs length width mode} {
    set l [number length $length]
    if {$l < 0} { error "strap_res: length $l is negative" }
    set w [positive width $width]
    set r [expr {$rs * $l / $w}]
    switch -- $mode {
        end    { return $r }
        spread { return [expr {$r / 3.0}] }
        centre { return [expr {$r / 12.0}] }
        default { error "strap_res: unknown spreading mode '$mode'" }
    }
}

# Gate poly (GatPoly), length by width, at 27 C; scale it with at_temp ... poly.
proc strap_res::poly {length width {mode end}} {
    variable rpoly
    return [sheet $rpoly $length $width $mode]
}

# Cont cuts from GatPoly to Metal1 sharing the current evenly, at 27 C.
proc strap_res::conts {count} {
    variable rcont
    set n [positive "cut count" $count]
    return [expr {$rcont / $n}]
}

proc strap_res::vias {layer count} {
    variable rvia
    if {![dict exists $rvia $layer]} { error "strap_res: unknown via layer '$layer'" }
    set n [positive "cut count" $count]
    return [expr {[dict get $rvia $layer] / $n}]
}

# Cuts in one row of Magic's array over a side of length a.
proc strap_res::cuts_1d {layer a large} {
    variable grid
    lassign [dict get $grid $layer] border size space wide
    if {$large} { set space $wide }
    return [expr {max(0, int(floor(($a - 2 * $border + $space) / ($size + $space) + 1e-9)))}]
}

# Cuts that Magic draws in a via area of w x h um.
proc strap_res::cuts {layer w h} {
    variable grid
    if {![dict exists $grid $layer]} { error "strap_res: unknown via layer '$layer'" }
    set w [positive "via area width" $w]
    set h [positive "via area height" $h]
    set large [expr {$w >= 1.42 && $h >= 1.42}]
    return [expr {[cuts_1d $layer $w $large] * [cuts_1d $layer $h $large]}]
}

proc strap_res::series {args} {
    set sum 0.0
    foreach r $args { set sum [expr {$sum + [positive resistance $r]}] }
    return $sum
}

proc strap_res::parallel {args} {
    if {[llength $args] == 0} { error "strap_res: parallel of nothing" }
    set g 0.0
    foreach r $args { set g [expr {$g + 1.0 / [positive resistance $r]}] }
    return [expr {1.0 / $g}]
}

# Fingers n and resistance r of each branch: shared n1 r1 n2 r2 ...
proc strap_res::shared {args} {
    if {[llength $args] == 0} { error "strap_res: shared of nothing" }
    if {[llength $args] % 2} { error "strap_res: shared wants finger count and resistance pairs" }
    set num 0.0
    set n 0.0
    foreach {ni ri} $args {
        set ni [positive "finger count" $ni]
        set ri [positive resistance $ri]
        set num [expr {$num + $ni * $ni * $ri}]
        set n [expr {$n + $ni}]
    }
    return [expr {$num / ($n * $n)}]
}

# r at 27 C taken to temp (C): metal (and vias) or poly (gate poly and its contacts).
proc strap_res::at_temp {r temp {material metal}} {
    variable tc1
    variable tnom
    variable tc1poly
    variable tc2poly
    set r [positive resistance $r]
    set dt [expr {[number temperature $temp] - $tnom}]
    switch -- $material {
        metal { return [expr {$r * (1.0 + $tc1 * $dt)}] }
        poly  { return [expr {$r * (1.0 + $dt * ($tc1poly + $dt * $tc2poly))}] }
        default { error "strap_res: unknown material '$material'" }
    }
}
