# douprim::pair CELL PARAMS: a matched pair, sides A and B of `multiplier` units each,
# in one row: pattern ABBA (common centroid, multiplier even) or AB (side by side).
# Pins (metal2 tracks): d0 g0 s0 of side A, d1 g1 s1 of side B; nets shared by both
# sides are joined by the assembly. The result's `order` is the row's A/B string.
proc douprim::pair {cell params} {
    newcell $cell
    set m [dict get $params multiplier]
    switch [dict get $params pattern] {
        AB   { set order [string repeat A $m][string repeat B $m] }
        ABBA {
            if {$m % 2} { error "douprim::pair $cell: ABBA needs an even multiplier, not $m" }
            set order [string repeat ABBA [expr {$m / 2}]]
        }
        default { error "douprim::pair $cell: unknown pattern [dict get $params pattern]" }
    }
    set units {}
    foreach side [split $order ""] {
        set i [expr {$side eq "A" ? 0 : 1}]
        lappend units [list g$i s$i d$i]
    }
    return [result [mos_row $params $units] order $order]
}
