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
#            The follower loops' gate and compensation nodes come first, in the order
#            ib1a z2 vdd ib1b z1 itail, away from the signal spines: a few fF from a
#            signal spine into ib1a reach the output through M5
#   row      right of the spines, under C1, groups left to right: RZ2 and CC2, RZ1 and
#            CC1 (the follower loops' compensation), CB1 (across the pair's degeneration),
#            those the design has; every pin rises on metal4 into a channel of tracks
#            over the row, and its track runs left over the spines to its own. A vss
#            shield runs up the gap between two groups and on between their tracks
#   C1       right of the spines, above the bottom group and the row: the MiM array;
#            its metal4 bar runs left to the vc spine, its metal3 plate reaches the vss
#            spine. The left stack and the side column start level with it
# Rings: a group of pfets is enclosed by the n-tap ring of DESIGN whose net is their
# n-well's (each n-tap ring encloses one group); a group of nfets by a p-tap ring of its
# own, on the substrate's net and drawn like the p-tap ring of DESIGN (no nfet diffusion
# is then far from a tap: Magic's LU.2 asks for 15 um at most); where a row of a group
# would still be out of its ring's reach (LU.2, LU.3: a narrow row under a wide one), the
# ring gets a tap rung across it in the row gap next to that row; the resistor string and
# the row sit on the substrate next to the outer ring. The p-tap ring of DESIGN closes around
# everything. Every ring is tied to its net's spine; each port is labelled on its
# spine's top end. Every primitive and ring of DESIGN must be placed.
proc douprim::cci_core {cell design ports} {
    set bottom {{M1 M2 M9}}
    set left {M3 {M5 M11} M7}
    set side {R1a}
    set row {{RZ2 CC2} {RZ1 CC1} {CB1}}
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

    # Spines, in the order left to right: the loops' gate and compensation nodes first,
    # away from the signal spines (a few fF from a signal spine into ib1a reach the
    # output through M5), the other nets sorted, vc and vss last, next to the MiM.
    set nets {}
    dict for {name d} $design {
        dict for {pin net} [dict get $d nets] {
            if {$net ni $nets} { lappend nets $net }
        }
    }
    set nets [lsort $nets]
    foreach net [lreverse {ib1a z2 vdd ib1b z1 itail}] {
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
            # the row and its channel under C1, the band raised above them if need be
            set row [lmap group $row {
                set group [lmap name $group {expr {[dict exists $design $name] ? $name : [continue]}}]
                expr {$group eq "" ? [continue] : $group}
            }]
            set xrow [expr {[lindex [dict get $spine vss] 1] + $row_gap}]
            lassign [row_channel $design $row $xrow 0 $row_gap $spine [dict get $design $ptap nets ring0]] \
                parts top
            lappend placed {*}$parts
            lappend done {*}[concat {*}$row]
            set yband [expr {max($yband, $top + $row_gap)}]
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

# Places the groups of MiMs and resistor strings `groups` (names of `design`) in one row,
# left to right from x0, their bottoms at y0, `gap` apart, and brings every pin up on
# metal4 into a channel of tracks above the row. A MiM's top plate rises from the left end
# of its bar; its bottom plate rises on a metal3 tab at its right edge, past the bar, to a
# via3. A string's pins are lifted (douprim::lift): those above the string where they are,
# those below it at the end of a metal2 run left of the string, the last node nearest.
# The tracks are stacked in the order of the risers from the left, so that no track
# crosses a riser; risers next to each other on one net share a track. Between two groups
# a metal4 shield on net `quiet` runs up the gap and on along a track between their
# tracks, over the length they share. Returns {parts top}: parts the placed parts {name
# pins nets} with each pin at its riser's top (a metal4 pad on its track, for
# douprim::to_spine), the shields among them; top the channel's top.
proc douprim::row_channel {design groups x0 y0 gap spine quiet} {
    set pitch [i 0.8]
    set clear [i 0.5]
    set shift [i 1.0]
    set h3 [expr {[sz via3] / 2 + [i 0.09]}]
    set h [expr {[sz via3] / 2 + [i 0.04]}]
    set parts {}
    set risers {}
    set fences {}
    set top $y0
    set x $x0
    foreach group $groups {
        if {$risers ne ""} {
            lappend fences $x
            set x [expr {$x + 2 * $h + $gap}]
        }
        set up {}
        foreach name $group {
            set p [dict get $design $name]
            lassign [dict get $p drawn bbox] bx0 by0 bx1 by1
            set pins [dict get $p drawn pins]
            set mim [dict exists $pins top0]

            # a string's pins below it, the last node first, each to a column of its own
            set low {}
            if {!$mim} {
                foreach pin [lsort -dictionary -decreasing [dict keys $pins]] {
                    lassign [dict get $pins $pin] - - py0 - py1
                    if {$py0 + $py1 < $by0 + $by1} { lappend low $pin }
                }
            }
            set margin [expr {[llength $low] ? [i 0.6] + ([llength $low] - 1) * $shift + $h3 : 0}]
            set dx [expr {$x + $margin - $bx0}]
            set dy [expr {$y0 - $by0}]
            lassign [place_part $name $p $dx $dy] - pins nets
            set x [expr {$bx1 + $dx + $gap}]
            set top [expr {max($top, $by1 + $dy)}]

            if {$mim} {
                # the tab rises from the plate's top in the right column (an array's top
                # row may end short of it)
                lassign [dict get $pins top0] - tx0 ty0 tx1 ty1
                set xc [expr {$tx1 - $h3}]
                set yc [expr {$ty1 + [i 0.3] + $h}]
                lassign [probe metal3 [expr {$xc - $h3}] [expr {$by0 + $dy}] $tx1 $ty0] - - - py1
                rect metal3 [expr {$xc - $h3}] [expr {$py1 - $h3}] $tx1 [expr {$yc + $h3}]
                via via3 [sz via3] $xc $yc
                rect metal4 [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
                lappend up [list [expr {$tx0 + $h}] [expr {($ty0 + $ty1) / 2}] $name top0] \
                    [list $xc $yc $name bottom0]
                set top [expr {max($top, $yc + $h3)}]
            } else {
                dict for {pin geom} $pins {
                    set k [lsearch $low $pin]
                    if {$k >= 0} {
                        lassign $geom - gx0 gy0 - gy1
                        set col [expr {$bx0 + $dx - [i 0.6] - $k * $shift}]
                        rect metal2 [expr {$col - $h3}] $gy0 $gx0 $gy1
                        set geom [list metal2 [expr {$col - $h3}] $gy0 [expr {$col + $h3}] $gy1]
                    }
                    lassign [lift [list $name [dict create $pin $geom] $nets]] - lifted
                    lassign [dict get $lifted $pin] - lx0 ly0 lx1 ly1
                    lappend up [list [expr {($lx0 + $lx1) / 2}] [expr {($ly0 + $ly1) / 2}] $name $pin]
                }
            }
            dict set parts $name [list [dict create] $nets]
        }
        lappend risers [lsort -integer -index 0 $up]
    }
    if {$risers eq ""} {
        return [list {} $y0]
    }

    # The channel, bottom up: each group's tracks, a shield before the next group's. A
    # shield runs left as far as tracks both below and above it do.
    set y [expr {$top + $clear - $pitch + $h}]
    set out {}
    set shields {}
    set ends {}
    set k 0
    foreach up $risers {
        set y [expr {$y + $pitch}]
        if {$k} {
            lappend shields [list $y [lindex $fences $k-1] [llength $ends]]
            set y [expr {$y + $pitch}]
        }
        set below ""
        foreach r $up {
            lassign $r rx ry name pin
            lassign [dict get $parts $name] pins nets
            set net [dict get $nets $pin]
            if {$below ne "" && $net ne $below} {
                set y [expr {$y + $pitch}]
            }
            rect metal4 [expr {$rx - $h}] [expr {$ry - $h}] [expr {$rx + $h}] [expr {$y + $h}]
            dict set pins $pin [list metal4 [expr {$rx - $h}] [expr {$y - $h}] \
                                    [expr {$rx + $h}] [expr {$y + $h}]]
            dict set parts $name [list $pins $nets]
            lappend ends [lindex [dict get $spine $net] 0]
            set below $net
        }
        incr k
    }
    set n 0
    foreach s $shields {
        lassign $s sy fx split
        set sx [expr {max([tcl::mathfunc::min {*}[lrange $ends 0 $split-1]],
                          [tcl::mathfunc::min {*}[lrange $ends $split end]])}]
        set geom [list metal4 $sx [expr {$sy - $h}] [expr {$fx + 2 * $h}] [expr {$sy + $h}]]
        rect {*}$geom
        rect metal4 $fx $y0 [expr {$fx + 2 * $h}] [expr {$sy + $h}]
        lappend out [list shield[incr n] [dict create s0 $geom] [dict create s0 $quiet]]
    }
    dict for {name part} $parts {
        lappend out [list $name {*}$part]
    }
    return [list $out [expr {$y + $h}]]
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
