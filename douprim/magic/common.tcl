# Helpers shared by the Douprim generators (group, pair, mirror, mim, resistor, guard and the
# cell assemblies): internal units, painting, placing the devices that Magic's sky130
# generators draw, and the metal2 track wiring of a row of MOS units.
#
# Coordinates are Magic internal units (0.005 um on sky130A); sizes below are in um.
# A generator returns a dict: bbox {x0 y0 x1 y1} of its cell, and pins, a dict of
# pin name -> {layer x0 y0 x1 y1}, both in the cell's own coordinates. Pins carry no
# labels: only the top cell's ports are labelled.

namespace eval douprim {
    # metal2 tracks of a MOS row: width, pitch, clearance from the devices, margin
    # past the outer stubs; met1 stub width; gap between unit devices of a row
    variable size [dict create \
        track 0.32 track_pitch 0.72 track_clear 0.3 track_margin 0.2 \
        stub 0.26 unit_gap 0.5 \
        via1 0.26 via2 0.28 via3 0.32]
    variable ipu   ;# internal units per um, set by douprim::setup
}

# Sets the units the generators draw in; call once, before any generator.
proc douprim::setup {} {
    variable ipu
    units internal
    snap internal
    drc off
    box values 0 0 1um 1um
    set ipu [lindex [box values] 2]
}

# um -> internal units
proc douprim::i {um} {
    variable ipu
    return [expr {int(round($um * $ipu))}]
}

# internal units -> um (each of a list)
proc douprim::um {values} {
    variable ipu
    return [lmap v $values {expr {$v / double($ipu)}}]
}

# A wiring size of the table above, in internal units.
proc douprim::sz {name} {
    variable size
    return [i [dict get $size $name]]
}

# Creates cell `cell` and makes it the edit cell.
proc douprim::newcell {cell} {
    if {[cellname list exists $cell] ne "0"} {
        error "douprim: cell $cell exists already"
    }
    cellname create $cell
    load $cell
}

proc douprim::rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# A square contact of side `side` (internal units) centred on (x, y).
proc douprim::via {layer side x y} {
    set h [expr {$side / 2}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x - $h + $side}] [expr {$y - $h + $side}]
}

# Bounding box of `layer` inside a box of the edit cell, subcells' paint included;
# "" if there is none.
proc douprim::find {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    select clear
    select area $layer
    set bb [select bbox]
    select clear
    return [expr {$bb eq "0 0 1 1" ? "" : $bb}]
}

# As find, but the layer must be there.
proc douprim::probe {layer x0 y0 x1 y1} {
    set bb [find $layer $x0 $y0 $x1 $y1]
    if {$bb eq ""} {
        error "douprim: no $layer in box $x0 $y0 $x1 $y1 of [cellname list self]"
    }
    return $bb
}

# Bounding box of the edit cell.
proc douprim::bbox {} {
    select top cell
    set bb [box values]
    select clear
    return $bb
}

# Draws one device with Magic's sky130 generator (magic::gencell) and returns the name
# of the cell it drew; the instance the generator placed is removed again, so that
# `place` can put the cell's own origin where it is wanted.
proc douprim::gendef {device args} {
    box values 0 0 0 0
    magic::gencell sky130::$device douprim_gen {*}$args
    set def [instance list celldef douprim_gen]
    select cell douprim_gen
    delete
    if {$def eq ""} {
        error "douprim: Magic's generator drew no $device ($args)"
    }
    return $def
}

# Places cell `def` as instance `name`, its own origin at (x, y), expanded (so that
# `probe` sees its paint).
proc douprim::place {def name x y} {
    getcell $def child 0 0 parent $x $y
    expand
    identify $name
    select clear
}

# The bbox {x0 y0 x1 y1} that holds both bboxes a and b.
proc douprim::union {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] \
                 [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
}

proc douprim::shift {r dx dy} {
    lassign $r x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Draws a row of MOS unit devices in the edit cell, left to right, and wires it:
# each gate is brought up on metal1 to a metal2 track above the row, each source and
# drain strip down to a metal2 track below it; every pin is one track, over its stubs.
#   p      the primitive's parameters (kind nfet|pfet, w, l, fingers)
#   units  one {g s d} list of pin names for each unit. Strips alternate s, d, s, ...
#          A strip whose pin is "" is joined on metal1 to the facing end strip of its
#          neighbour (a series chain); d equal to g makes the unit diode-connected.
# Returns the pins, pin name -> {metal2 x0 y0 x1 y1}. A unit of several fingers shorter
# than 0.26 um is drawn as one-finger devices side by side (see below).
proc douprim::mos_row {p units} {
    set kind [dict get $p kind]
    set nf [dict get $p fingers]
    set def [gendef sky130_fd_pr__${kind}_01v8 w [dict get $p w] l [dict get $p l] \
        nf $nf m 1 guard 0 botc 0]

    # Unit 0 at the origin; measure where the generator put channel, strips and gate pads.
    place $def u0 0 0
    select cell u0
    lassign [box values] bx0 by0 bx1 by1
    select clear
    set chan [expr {$kind eq "nfet" ? "nmos" : "pmos"}]
    lassign [probe $chan $bx0 $by0 $bx1 $by1] cx0 cy0 cx1 cy1
    lassign [probe metal1 $bx0 $cy0 $cx0 $cy1] sx0 - sx1 -
    lassign [probe metal1 $cx1 $cy0 $bx1 $cy1] ex0 - - -
    lassign [probe metal1 $bx0 $cy1 $bx1 $by1] gx0 gy0 gx1 gy1
    if {[find metal1 $bx0 $by0 $bx1 [expr {$cy0 - 1}]] ne ""} {
        # The generator alternates gate contacts above and below the channel on fingers
        # shorter than a contact row needs (l under 0.26 um). The row is wired from
        # contacts above only, so each finger is drawn as a device of its own (nf 1, no
        # shared strip), its strips swapped on odd fingers to keep the unit's s, d, s, ...
        if {$nf == 1} {
            error "douprim: the generator put gate contacts below the channel of a\
                one-finger device (l [dict get $p l] um); the row is wired from above only"
        }
        select cell u0
        delete
        set split {}
        foreach u $units {
            lassign $u g s d
            for {set j 0} {$j < $nf} {incr j} {
                lappend split [expr {$j % 2 ? [list $g $d $s] : [list $g $s $d]}]
            }
        }
        return [mos_row [dict replace $p fingers 1] $split]
    }
    set spitch [expr {($ex0 - $sx0) / $nf}]
    set pitch [expr {$bx1 - $bx0 + [sz unit_gap]}]
    set n [llength $units]
    for {set k 1} {$k < $n} {incr k} {
        place $def u$k [expr {$k * $pitch}] 0
    }
    if {$kind eq "pfet"} {
        # one n-well over the row (the units' own wells would be too close apart)
        lassign [probe nwell $bx0 $by0 $bx1 $by1] nx0 ny0 nx1 ny1
        rect nwell $nx0 $ny0 [expr {($n - 1) * $pitch + $nx1}] $ny1
    }

    # Each unit: its gate pads joined, a stub up from them; for each strip a stub down,
    # a bridge to the neighbour's strip (series) or a strap up to the gate (diode).
    set hs [expr {[sz stub] / 2}]
    set up [dict create]
    set down [dict create]
    set k 0
    foreach u $units {
        lassign $u g s d
        set x [expr {$k * $pitch}]
        rect metal1 [expr {$x + $gx0}] $gy0 [expr {$x + $gx1}] $gy1
        dict lappend up $g [expr {$x + ($gx0 + $gx1) / 2}]
        for {set j 0} {$j <= $nf} {incr j} {
            set net [expr {$j % 2 ? $d : $s}]
            set x0 [expr {$x + $sx0 + $j * $spitch}]
            set x1 [expr {$x + $sx1 + $j * $spitch}]
            if {$net eq ""} {
                if {$j == 0 && $k > 0} {
                    rect metal1 [expr {$x - $pitch + $ex0}] $cy0 $x1 $cy1
                } elseif {$j != $nf || $k == $n - 1} {
                    error "douprim: strip $j of unit $k has no pin and no neighbour"
                }
            } elseif {$net eq $g} {
                rect metal1 $x0 [expr {$cy1 - $hs}] $x1 $gy1
                rect metal1 [expr {min($x0, $x + $gx0)}] $gy0 [expr {max($x1, $x + $gx1)}] $gy1
            } else {
                dict lappend down $net [expr {($x0 + $x1) / 2}]
            }
        }
        incr k
    }

    # One metal2 track for each pin, over its stubs: gate pins above the row,
    # source/drain pins below, in order of appearance.
    set tw [sz track]
    set tp [sz track_pitch]
    set tm [expr {$hs + [sz track_margin]}]
    set pins [dict create]
    foreach {side stubs} [list up $up down $down] {
        set k 0
        dict for {net xs} $stubs {
            if {$side eq "up"} {
                set ty0 [expr {$gy1 + [sz track_clear] + $k * $tp}]
                set ty1 [expr {$ty0 + $tw}]
                set sy0 $gy0
                set sy1 $ty1
            } else {
                set ty1 [expr {$cy0 - [sz track_clear] - $k * $tp}]
                set ty0 [expr {$ty1 - $tw}]
                set sy0 $ty0
                set sy1 [expr {$cy0 + $hs}]
            }
            set tx0 [expr {[tcl::mathfunc::min {*}$xs] - $tm}]
            set tx1 [expr {[tcl::mathfunc::max {*}$xs] + $tm}]
            dict set pins $net [list metal2 $tx0 $ty0 $tx1 $ty1]
            rect metal2 $tx0 $ty0 $tx1 $ty1
            foreach xc $xs {
                rect metal1 [expr {$xc - $hs}] $sy0 [expr {$xc + $hs}] $sy1
                via via1 [sz via1] $xc [expr {($ty0 + $ty1) / 2}]
            }
            incr k
        }
    }
    return $pins
}

# The result of a generator: the edit cell's bbox and its pins.
proc douprim::result {pins args} {
    return [dict create bbox [bbox] pins $pins {*}$args]
}
