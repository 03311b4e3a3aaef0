# douprim::mirror CELL PARAMS: a current mirror 1:r1:r2..., member i of ratio(i) *
# multiplier units in one row; member 0 is the diode-connected input (each of its
# units' drain joined to its gate on metal1). Pattern interdigitated spreads each
# member's units evenly along the row; AB places the members side by side.
# Pins (metal2 tracks): g0 (the shared gate and the input's drain), s0 (the shared
# source), d1, d2, ... (the outputs' drains). The result's `order` lists the member
# index of each unit, left to right.
proc douprim::mirror {cell params} {
    newcell $cell
    set m [dict get $params multiplier]
    set counts [lmap r [dict get $params ratio] {expr {$r * $m}}]
    switch [dict get $params pattern] {
        AB {
            set order {}
            set i 0
            foreach c $counts {
                lappend order {*}[lrepeat $c $i]
                incr i
            }
        }
        interdigitated {
            # unit k of a member of c units sits at (k + 0.5) / c along the row
            set slots {}
            set i 0
            foreach c $counts {
                for {set k 0} {$k < $c} {incr k} {
                    lappend slots [list [expr {($k + 0.5) / $c}] $i]
                }
                incr i
            }
            set order [lmap s [lsort -real -index 0 $slots] {lindex $s 1}]
        }
        default { error "douprim::mirror $cell: unknown pattern [dict get $params pattern]" }
    }
    set units [lmap i $order {list g0 s0 [expr {$i == 0 ? "g0" : "d$i"}]}]
    return [result [mos_row $params $units] order $order]
}
