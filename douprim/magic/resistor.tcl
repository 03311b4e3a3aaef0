# douprim::resistor CELL PARAMS: a poly resistor string. Member i of the string is
# ratio(i) * multiplier unit resistors (sky130_fd_pr__res_<kind>_<w>, kind high_po or
# xhigh_po, length l um each), and the members follow one another along one string.
#
# All units are drawn by one call of Magic's sky130 resistor generator (nx = all units,
# no guard ring), standing upright side by side at the generator's own pitch. Units are
# joined in series order by metal1 straps over their end contacts, alternately at the
# bottom and at the top (a meander): unit 0 runs up from the string's start, unit 1 down,
# and so on. The body is the substrate under the units; the cell's p-tap ring ties it.
#
# Pins (metal2 tracks, each over a metal1 stub from its end contact): n0 the string's
# start, nK the node after member K-1 (the strap where member K begins), nM the end of
# the last member (M members). Nodes at the units' top ends get tracks above the string,
# nodes at their bottom ends tracks below it, one track each, in node order.
# The result's `units` is the number of units drawn.
proc douprim::resistor {cell params} {
    newcell $cell
    set m [dict get $params multiplier]
    set counts [lmap r [dict get $params ratio] {expr {$r * $m}}]
    set n [tcl::mathop::+ {*}$counts]
    set kind [dict get $params kind]
    if {$kind ni {high_po xhigh_po}} {
        error "douprim::resistor $cell: unknown kind $kind"
    }
    set device sky130_fd_pr__res_${kind}_[string map {. p} [format %.2f [dict get $params w]]]
    set def [gendef $device l [dict get $params l] nx $n m 1 guard 0]
    place $def r 0 0
    select cell r
    lassign [box values] bx0 by0 bx1 by1
    select clear

    # The first and last units' end contacts (metal1 pads): a box of 1/n of the cell's
    # width holds one whole unit and none of its neighbour, whatever the pitch.
    set ym [expr {($by0 + $by1) / 2}]
    set slot [expr {($bx1 - $bx0) / $n}]
    lassign [probe metal1 $bx0 $ym [expr {$bx0 + $slot}] $by1] px0 ty0 px1 ty1
    lassign [probe metal1 $bx0 $by0 [expr {$bx0 + $slot}] $ym] - ly0 - ly1
    if {$n > 1} {
        lassign [probe metal1 [expr {$bx1 - $slot}] $ym $bx1 $by1] qx0 - - -
        set pitch [expr {($qx0 - $px0) / ($n - 1)}]
        if {$qx0 - $px0 != $pitch * ($n - 1)} {
            error "douprim::resistor $cell: the generator's units are not on one pitch"
        }
    } else {
        set pitch 0
    }
    set pad(top) [list $ty0 $ty1]
    set pad(bottom) [list $ly0 $ly1]

    # Straps: unit j joins unit j-1 at the bottom when j is even, at the top when odd.
    for {set j 1} {$j < $n} {incr j} {
        set end [expr {$j % 2 ? "top" : "bottom"}]
        lassign $pad($end) y0 y1
        rect metal1 [expr {$px0 + ($j - 1) * $pitch}] $y0 [expr {$px1 + $j * $pitch}] $y1
    }

    # Nodes: node k is the start of unit u = counts(0) + ... + counts(k-1), or the end
    # of the last unit for k = M. A unit starts at its bottom when its index is even.
    set nodes {}
    set u 0
    set k 0
    foreach c [concat 0 $counts] {
        incr u $c
        if {$u < $n} {
            lassign [list $u [expr {$u % 2 ? "top" : "bottom"}]] unit end
        } else {
            lassign [list [expr {$n - 1}] [expr {($n - 1) % 2 ? "bottom" : "top"}]] unit end
        }
        lappend nodes [list n$k $unit $end]
        incr k
    }

    set hs [expr {[sz stub] / 2}]
    set tw [sz track]
    set tp [sz track_pitch]
    set tm [expr {$hs + [sz track_margin]}]
    set pins [dict create]
    set idx(top) 0
    set idx(bottom) 0
    foreach node $nodes {
        lassign $node pin unit end
        set xc [expr {($px0 + $px1) / 2 + $unit * $pitch}]
        lassign $pad($end) y0 y1
        if {$end eq "top"} {
            set ty0 [expr {$y1 + [sz track_clear] + $idx(top) * $tp}]
            set ty1 [expr {$ty0 + $tw}]
            rect metal1 [expr {$xc - $hs}] $y0 [expr {$xc + $hs}] $ty1
        } else {
            set ty1 [expr {$y0 - [sz track_clear] - $idx(bottom) * $tp}]
            set ty0 [expr {$ty1 - $tw}]
            rect metal1 [expr {$xc - $hs}] $ty0 [expr {$xc + $hs}] $y1
        }
        incr idx($end)
        rect metal2 [expr {$xc - $tm}] $ty0 [expr {$xc + $tm}] $ty1
        via via1 [sz via1] $xc [expr {($ty0 + $ty1) / 2}]
        dict set pins $pin [list metal2 [expr {$xc - $tm}] $ty0 [expr {$xc + $tm}] $ty1]
    }
    return [result $pins units $n]
}
