# douprim::cci_core CELL DESIGN PORTS: assembles one core of the companding
# current-mode integrator from its drawn primitives.
#
# DESIGN (written by douprim.layout from the design file) holds, for each primitive
# by the name of its first member: `cell`, `drawn` (the generator's result) and `nets`
# (pin -> net); for each guard ring, `call` (the generator call, made here around the
# area it encloses) and `nets`. PORTS: the subcircuit's ports, in order.
#
# Floor plan:
#   bottom   the wide rows, stacked from the bottom, their left edges on the cell's:
#            M1, M2 (groups), M9/M10 (mirror); their tracks cross under the spines
#   left     above them, stacked and aligned on their right edge: M3/M4 (pair),
#            M5/M6 (pair, in its n-well in ring GR2), M7/M8 (ABBA pair, in its
#            n-well in ring GR3)
#   spines   right of the left stack, one vertical metal3 wire for each net, vss
#            rightmost; every pin's metal2 track runs to its net's spine and drops a
#            via2 on it
#   C1       right of the spines, above the bottom rows: the MiM array; its metal4
#            bar runs left to the vc spine, its metal3 plate reaches the vss spine
# A p-tap ring (GR1) closes around everything and is tied to the vss spine; each
# port is labelled on its spine's top end.
proc douprim::cci_core {cell design ports} {
    set bottom {M1 M2 M9}
    set left {M3 {M5 GR2} {M7 GR3}}
    set row_gap [i 1.5]
    set spine_w [i 0.4]
    set spine_pitch [i 0.8]
    set margin [i 0.3]

    newcell $cell
    # Spines, in the order left to right: vc and vss next to the MiM.
    set nets {}
    dict for {name d} $design {
        dict for {pin net} [dict get $d nets] {
            if {$net ni $nets} { lappend nets $net }
        }
    }
    set nets [lsort $nets]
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

    # The rows' extents (a ringed primitive's ring is drawn first, around it, in its
    # own coordinates; both are placed by the same offset).
    set parts [dict create]
    set extent [dict create]
    foreach row [concat $bottom $left] {
        lassign $row name ring
        set d [dict get $design $name]
        set bb [dict get $d drawn bbox]
        dict set parts $name [list $name $d]
        if {$ring ne ""} {
            set r [dict get $design $ring]
            box values {*}$bb
            dict set r drawn [uplevel #0 [dict get $r call]]
            dict set r cell [cellname list self]
            load $cell
            dict lappend parts $name $ring $r
            set bb [union $bb [dict get $r drawn bbox]]
        }
        dict set extent $name $bb
    }
    # the left stack's right edges at x = 0; the bottom rows start at its left edge
    set xl 0
    foreach row $left {
        lassign [dict get $extent [lindex $row 0]] x0 - x1 -
        set xl [expr {min($xl, $x0 - $x1)}]
    }
    set placed {}
    set y 0
    foreach row [concat $bottom $left] {
        if {$row eq [lindex $left 0]} {
            set yband $y
        }
        set name [lindex $row 0]
        lassign [dict get $extent $name] x0 y0 x1 y1
        set dx [expr {$row in $bottom ? $xl - $x0 : -$x1}]
        set dy [expr {$y - $y0}]
        foreach {pname p} [dict get $parts $name] {
            lappend placed [place_part $pname $p $dx $dy]
        }
        set y [expr {$y1 + $dy + $row_gap}]
    }

    # The MiM, right of the spines, above the bottom rows.
    set c1 [dict get $design C1]
    lassign [dict get $c1 drawn bbox] mx0 my0 mx1 my1
    set dx [expr {[lindex [dict get $spine vss] 1] + [i 1.0] - $mx0}]
    lappend placed [place_part C1 $c1 $dx [expr {$yband - $my0}]]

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
        lassign [dict get $spine $net] x0 x1 y0 y1
        box values $x0 [expr {$y1 - [i 1.0]}] $x1 $y1
        label $net c metal3
        port make [incr n]
    }

    # The core's own p-tap ring around all of it, tied to the vss spine.
    set gr [dict get $design GR1]
    box values {*}[bbox]
    set drawn [uplevel #0 [dict get $gr call]]
    set ring [cellname list self]
    load $cell
    place $ring GR1 0 0
    set net [dict get $gr nets ring0]
    set geom [dict get $drawn pins ring0]
    lassign [dict get $spine $net] x0 x1 y0
    rect metal3 $x0 [lindex $geom 2] $x1 $y0
    to_spine $net $geom [lrange [dict get $spine $net] 0 1]
    return [result {}]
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

proc douprim::union {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] \
                 [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
}

# Wires one pin to the spine {x0 x1} of its net, at the pin's height, and returns the
# heights {y0 y1} the spine must span:
#   metal2 track                       runs on to the spine (if it does not cross it), via2
#   metal1 ring side                   via1 near the spine, metal2 on, via2
#   metal4 bar (right of the spine)    runs left over the spine, via3
#   metal3 plate (right of the spine)  metal3 to the spine
proc douprim::to_spine {net geom spine} {
    lassign $geom layer x0 y0 x1 y1
    lassign $spine sx0 sx1
    set sxc [expr {($sx0 + $sx1) / 2}]
    set yc [expr {($y0 + $y1) / 2}]
    set h [expr {[sz track] / 2}]
    switch $layer {
        metal2 {
            if {$x1 < $sx1} { rect metal2 $x1 $y0 $sx1 $y1 }
            if {$x0 > $sx0} { rect metal2 $sx0 $y0 $x0 $y1 }
            via via2 [sz via2] $sxc $yc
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
        metal4 {
            rect metal4 $sx0 $y0 $x0 $y1
            via via3 [sz via3] $sxc $yc
            return [list $yc $yc]
        }
        metal3 {
            rect metal3 $sx0 $y0 $x0 $y1
            return [list $y0 $y1]
        }
        default { error "douprim: no way to wire a $layer pin of $net to its spine" }
    }
}
