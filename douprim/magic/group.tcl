# douprim::group CELL PARAMS: a transistor group, one logical device of `multiplier`
# identical units (kind, w, l, fingers) in one row.
#   pattern parallel: every unit between the same drain and source strips' tracks.
#   pattern series:   each unit's right strip joined on metal1 to the next unit's left
#                     strip; the chain's ends are the drain (left) and source (right).
# Pins (metal2 tracks): d0, g0, s0.
proc douprim::group {cell params} {
    newcell $cell
    set m [dict get $params multiplier]
    set units {}
    for {set k 0} {$k < $m} {incr k} {
        switch [dict get $params pattern] {
            parallel { lappend units {g0 s0 d0} }
            series {
                if {[dict get $params fingers] != 1} {
                    error "douprim::group $cell: series units are drawn with one finger"
                }
                lappend units [list g0 [expr {$k == 0 ? "d0" : ""}] \
                                   [expr {$k == $m - 1 ? "s0" : ""}]]
            }
            default { error "douprim::group $cell: unknown pattern [dict get $params pattern]" }
        }
    }
    return [result [mos_row $params $units]]
}
