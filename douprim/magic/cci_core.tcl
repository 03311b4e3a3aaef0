# douprim::cci_core CELL DESIGN PORTS: assembles one core of the companding
# current-mode integrator from its drawn primitives.
#
# DESIGN (written by douprim.layout from the design file) holds, for each primitive
# by the name of its first member: `cell`, `drawn` (the generator's result), `nets`
# (pin -> net) and, for a MOS primitive, `well` (a pfet's n-well net) or `substrate`
# (an nfet's bulk net); for each guard ring, `call` (the generator call, made here
# around the area it encloses), `params`, `nets` and `kind` (ptap or ntap).
# PORTS: the subcircuit's ports, in order.
#
# Floor plan (by the primitives' names; every size comes from what was drawn). A group
# is a list of primitives stacked from the bottom and aligned on their right edges.
#   bottom   M1, M2 (groups) and M9/M10 (mirror), one group, its right edge under
#            the left stack's, so that its tracks to the spines stay short
#   left     above it, groups stacked and aligned on their right edge: M3/M4 (pair);
#            M5/M6 (pair) with M11/M12/M13 (tail mirror), both in the vdd n-well;
#            M7/M8 (ABBA pair) in its n-well on tm
#   side     left of the left stack, above the bottom group: the resistor string
#            R1a/R1b; its pins rise to metal4 and run right over the left stack
#   spines   right of the left stack, one vertical metal3 wire for each net, vss
#            rightmost; every pin's track runs to its net's spine and drops a via on it.
#            The follower loops' gate nodes (ib1a, ib1b) come first, each between
#            quiet nets (vdd, itail): a few fF from a signal spine into ib1a reach the
#            output through M5 and bend H by tenths of a dB at 2 MHz
#   C1       right of the spines, above the bottom group: the MiM array; its metal4
#            bar runs left to the vc spine, its metal3 plate reaches the vss spine
# Rings: a group of pfets is enclosed by the n-tap ring of DESIGN whose net is their
# n-well's (each n-tap ring encloses one group); a group of nfets by a p-tap ring of its
# own, on the substrate's net and drawn like the p-tap ring of DESIGN (no nfet diffusion
# is then far from a tap: Magic's LU.2 asks for 15 um at most); where a row of a group
# would still be out of its ring's reach (LU.2, LU.3: a narrow row under a wide one), the
# ring gets a tap rung across it in the row gap next to that row; the resistor string sits
# on the substrate next to the outer ring. The p-tap ring of DESIGN closes around
# everything. Every ring is tied to its net's spine; each port is labelled on its
# spine's top end. Every primitive and ring of DESIGN must be placed.
proc douprim::cci_core {cell design ports} {
    set bottom {{M1 M2 M9}}
    set left {M3 {M5 M11} M7}
    set side {R1a}
    set mim C1
    set row_gap [i 1.5]
    set spine_w [i 0.4]
    set spine_pitch [i 0.8]
    set margin [i 0.3]

    newcell $cell
    set ptap [dict keys [dict filter $design script {name d} {
        expr {[dict exists $d kind] && [dict get $d kind] eq "ptap"}
    }]]
    if {[llength $ptap] != 1} {
        error "douprim::cci_core $cell: one p-tap ring is needed, the design has [llength $ptap]"
    }
    set ptap [lindex $ptap 0]

    # Spines, in the order left to right: the gate nodes between quiet nets first,
    # vc and vss last, next to the MiM.
    set nets {}
    dict for {name d} $design {
        dict for {pin net} [dict get $d nets] {
            if {$net ni $nets} { lappend nets $net }
        }
    }
    set nets [lsort $nets]
    foreach net [lreverse {ib1a vdd ib1b itail}] {
        if {$net in $nets} {
            set nets [concat $net [lsearch -all -inline -not $nets $net]]
        }
    }
    foreach net {vc vss} {
        set nets [concat [lsearch -all -inline -not $nets $net] $net]
    }
    set spine [dict create]
    set k 0
    foreach net $nets {
        set x0 [expr {[i 1.0] + $k * $spine_pitch}]
        dict set spine $net [list $x0 [expr {$x0 + $spine_w}]]
        incr k
    }

    # Each group stacked in its own frame, its ring drawn around it.
    foreach column {bottom left side} {
        set st($column) [lmap g [set $column] {stack $cell $design $g $row_gap $ptap}]
    }
    # Column offsets: the left stack's and the bottom group's right edges at x = 0, the
    # side column's right edges a gap left of the left stack.
    set xl 0
    foreach s $st(left) {
        lassign [lindex $s 1] x0 - x1 -
        set xl [expr {min($xl, $x0 - $x1)}]
    }
    set xs_right [expr {$xl - $row_gap}]
    set xs $xl
    foreach s $st(side) {
        lassign [lindex $s 1] x0 - x1 -
        set xs [expr {min($xs, $xs_right - ($x1 - $x0))}]
    }
    set placed {}
    set done {}
    set y 0
    foreach column {bottom left side} {
        if {$column ne "bottom"} {
            set y $yband
        }
        foreach s $st($column) {
            lassign $s parts ext
            lassign $ext x0 y0 x1 y1
            switch $column {
                bottom { set gdx [expr {-$x1}] }
                left   { set gdx [expr {-$x1}] }
                side   { set gdx [expr {$xs_right - $x1}] }
            }
            set gdy [expr {$y - $y0}]
            foreach part $parts {
                lassign $part pname p dx dy
                set pl [place_part $pname $p [expr {$dx + $gdx}] [expr {$dy + $gdy}]]
                if {$column eq "side"} {
                    set pl [lift $pl]
                }
                lappend placed $pl
                lappend done $pname
            }
            set y [expr {$y1 + $gdy + $row_gap}]
        }
        if {$column eq "bottom"} {
            set yband $y
        }
    }

    # The MiM, right of the spines, above the bottom group.
    set c1 [dict get $design $mim]
    lassign [dict get $c1 drawn bbox] mx0 my0 mx1 my1
    set dx [expr {[lindex [dict get $spine vss] 1] + [i 1.0] - $mx0}]
    lappend placed [place_part $mim $c1 $dx [expr {$yband - $my0}]]
    lappend done $mim

    # Nothing of the design may be left out.
    set missing {}
    foreach name [dict keys $design] {
        if {$name ni $done && $name ne $ptap} { lappend missing $name }
    }
    if {$missing ne ""} {
        error "douprim::cci_core $cell: the floor plan places no $missing"
    }

    # Every pin to its spine; each spine spans its vias, its port labelled at its top.
    set span [dict create]
    foreach part $placed {
        lassign $part name pins pnets
        dict for {pin geom} $pins {
            set net [dict get $pnets $pin]
            dict lappend span $net {*}[to_spine $net $geom [dict get $spine $net]]
        }
    }
    foreach net $nets {
        lassign [dict get $spine $net] x0 x1
        set ys [dict get $span $net]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - $margin}]
        set y1 [expr {max([tcl::mathfunc::max {*}$ys] + $margin, $y0 + [i 1.0])}]
        dict set spine $net [list $x0 $x1 $y0 $y1]
        rect metal3 $x0 $y0 $x1 $y1
    }
    set n 0
    foreach net $ports {
        if {![dict exists $spine $net]} {
            error "douprim::cci_core $cell: port $net reaches no pin"
        }
        lassign [dict get $spine $net] x0 x1 y0 y1
        box values $x0 [expr {$y1 - [i 1.0]}] $x1 $y1
        label $net c metal3
        port make [incr n]
    }

    # The core's own p-tap ring around all of it, tied to its net's spine.
    set gr [dict get $design $ptap]
    box values {*}[bbox]
    set drawn [uplevel #0 [dict get $gr call]]
    set ring [cellname list self]
    load $cell
    place $ring $ptap 0 0
    set net [dict get $gr nets ring0]
    set geom [dict get $drawn pins ring0]
    lassign [dict get $spine $net] x0 x1 y0
    rect metal3 $x0 [lindex $geom 2] $x1 $y0
    to_spine $net $geom [lrange [dict get $spine $net] 0 1]
    return [result {}]
}

# Stacks the primitives `names` of `design` from the bottom, `gap` apart, aligned on
# their right edges at x = 0, and draws their ring around them: the n-tap ring of DESIGN
# on their n-well's net (`well`), or, for nfets (`substrate`), a p-tap ring of their own
# drawn with the parameters of DESIGN's p-tap ring `ptap`, on its net. Where a row would be
# out of the ring's tap reach (Magic's LU.2, LU.3), the ring gets a tap rung across it in
# the gap next to that row (douprim::guard_rungs), so `gap` must hold one. Returns
# {parts extent}: parts a list of {name p dx dy}, each primitive's (and the ring's)
# offset in the group's frame; extent the group's bbox, ring included.
proc douprim::stack {cell design names gap ptap} {
    set parts {}
    set ext {}
    set rows {}
    set wells {}
    set y 0
    foreach name $names {
        if {![dict exists $design $name] || ![dict exists $design $name drawn]} {
            error "douprim::$cell: the floor plan places $name, which the design does not draw"
        }
        set p [dict get $design $name]
        lassign [dict get $p drawn bbox] x0 y0 x1 y1
        set dx [expr {-$x1}]
        set dy [expr {$y - $y0}]
        lappend parts [list $name $p $dx $dy]
        set bb [shift [list $x0 $y0 $x1 $y1] $dx $dy]
        lappend rows $bb
        set ext [expr {$ext eq "" ? $bb : [union $ext $bb]}]
        set y [expr {[lindex $bb 3] + $gap}]
        if {[dict exists $p well]} {
            lappend wells "n-well [dict get $p well]"
        } elseif {[dict exists $p substrate]} {
            lappend wells substrate
        } else {
            lappend wells none
        }
    }
    set wells [lsort -unique $wells]
    if {"substrate" in $wells && "none" in $wells} {
        set wells [lsearch -all -inline -not $wells none]
    }
    if {[llength $wells] != 1} {
        error "douprim::$cell: $names are stacked in one group, but they sit in\
            [join $wells {, }]"
    }
    lassign [lindex $wells 0] what well
    switch $what {
        none { return [list $parts $ext] }
        n-well {
            set rings [dict keys [dict filter $design script {rname r} {
                expr {[dict exists $r kind] && [dict get $r kind] eq "ntap"
                      && [dict get $r nets ring0] eq $well}
            }]]
            if {[llength $rings] != 1} {
                error "douprim::$cell: $names need one n-tap ring on net $well, the design has\
                    [llength $rings]"
            }
            set rname [lindex $rings 0]
            set r [dict get $design $rname]
            set call [dict get $r call]
            set params [dict get $r params]
        }
        substrate {
            set rname ${ptap}_[lindex $names 0]
            set r [dict create nets [dict get $design $ptap nets]]
            set params [dict get $design $ptap params]
            set call [list douprim::guard [string tolower ${cell}_$rname] $params]
        }
    }
    box values {*}$ext
    dict set r drawn [uplevel #0 $call]
    foreach bar [guard_rungs $rows $params] {
        guard_rung $params $bar
    }
    dict set r cell [cellname list self]
    load $cell
    lappend parts [list $rname $r 0 0]
    set ext [union $ext [dict get $r drawn bbox]]
    return [list $parts $ext]
}

# A placed part ({name pins nets}) whose metal2 pins are lifted to metal4 where they
# are (via2 and via3 stacked on a metal3 pad), so that they can run over the rows
# between them and their spines. Returns the part with metal4 pins.
proc douprim::lift {part} {
    lassign $part name pins nets
    set out [dict create]
    # metal3 0.09 um past both cuts' contacts, metal4 0.04 um past via3's
    set h3 [expr {[sz via3] / 2 + [i 0.09]}]
    set h4 [expr {[sz via3] / 2 + [i 0.04]}]
    dict for {pin geom} $pins {
        lassign $geom layer x0 y0 x1 y1
        if {$layer ne "metal2"} {
            error "douprim: $name pin $pin is on $layer; only metal2 pins are lifted"
        }
        set xc [expr {($x0 + $x1) / 2}]
        set yc [expr {($y0 + $y1) / 2}]
        via via2 [sz via2] $xc $yc
        rect metal3 [expr {$xc - $h3}] [expr {$yc - $h3}] [expr {$xc + $h3}] [expr {$yc + $h3}]
        via via3 [sz via3] $xc $yc
        rect metal4 [expr {$xc - $h4}] [expr {$yc - $h4}] [expr {$xc + $h4}] [expr {$yc + $h4}]
        dict set out $pin [list metal4 [expr {$xc - $h4}] [expr {$yc - $h4}] \
                               [expr {$xc + $h4}] [expr {$yc + $h4}]]
    }
    return [list $name $out $nets]
}

# Places primitive `name` (its cell, drawn result and nets in `p`) at (dx, dy);
# returns {name pins nets} with the pins moved to the assembly's coordinates.
proc douprim::place_part {name p dx dy} {
    place [dict get $p cell] $name $dx $dy
    set pins [dict create]
    dict for {pin geom} [dict get $p drawn pins] {
        dict set pins $pin [list [lindex $geom 0] {*}[shift [lrange $geom 1 4] $dx $dy]]
    }
    set nets [dict get $p nets]
    if {[lsort [dict keys $pins]] ne [lsort [dict keys $nets]]} {
        error "douprim: $name has pins [dict keys $pins] but nets for [dict keys $nets]"
    }
    return [list $name $pins $nets]
}

# Wires one pin to the spine {x0 x1} of its net, at the pin's height, and returns the
# heights {y0 y1} the spine must span:
#   metal2 track                       runs on to the spine (if it does not cross it), via2
#   metal1 ring side                   via1 near the spine, metal2 on, via2
#   metal4 bar or track                runs on to the spine (if it does not cross it), via3
#   metal3 plate (right of the spine)  metal3 to the spine
proc douprim::to_spine {net geom spine} {
    lassign $geom layer x0 y0 x1 y1
    lassign $spine sx0 sx1
    set sxc [expr {($sx0 + $sx1) / 2}]
    set yc [expr {($y0 + $y1) / 2}]
    set h [expr {[sz track] / 2}]
    switch $layer {
        metal2 - metal4 {
            # metal2 meets the metal3 spine through via2, metal4 through via3
            set v [dict get {metal2 via2 metal4 via3} $layer]
            if {$x1 < $sx1} { rect $layer $x1 $y0 $sx1 $y1 }
            if {$x0 > $sx0} { rect $layer $sx0 $y0 $x0 $y1 }
            via $v [sz $v] $sxc $yc
            return [list $yc $yc]
        }
        metal1 {
            if {$x0 < $sxc && $sxc < $x1} {
                set vx [expr {$sxc + [i 0.6]}]
                rect metal2 $sx0 [expr {$yc - $h}] [expr {$vx + $h}] [expr {$yc + $h}]
            } else {
                set vx [expr {$x1 - [i 0.3]}]
                rect metal2 [expr {$vx - $h}] [expr {$yc - $h}] $sx1 [expr {$yc + $h}]
            }
            via via1 [sz via1] $vx $yc
            via via2 [sz via2] $sxc $yc
            return [list $yc $yc]
        }
        metal3 {
            rect metal3 $sx0 $y0 $x0 $y1
            return [list $y0 $y1]
        }
        default { error "douprim: no way to wire a $layer pin of $net to its spine" }
    }
}
