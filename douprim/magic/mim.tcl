# douprim::mim CELL PARAMS: a MiM capacitor array of `multiplier` unit caps
# (sky130_fd_pr__cap_mim_m3_1, w x l um each) on a grid of ceil(sqrt(multiplier))
# columns, filled row by row from the bottom. Side by side the units' metal3 bottom
# plates abut, and metal3 fills the gaps between rows, so the bottom plate is one
# sheet; a metal4 strap up each column joins the top plates to a metal4 bar above
# the array. Pins: top0 (the metal4 bar), bottom0 (the plate's left edge, metal3).
proc douprim::mim {cell params} {
    newcell $cell
    set n [dict get $params multiplier]
    set cols [expr {int(ceil(sqrt($n)))}]
    set rows [expr {($n + $cols - 1) / $cols}]
    set def [gendef sky130_fd_pr__cap_mim_m3_1 w [dict get $params w] l [dict get $params l] \
        nx 1 ny 1]

    # Unit 0 at the origin: its extent, its cap and its top plate (metal4 over the cap).
    place $def c0 0 0
    select cell c0
    lassign [box values] bx0 by0 bx1 by1
    select clear
    lassign [probe mimcap $bx0 $by0 $bx1 $by1] cx0 cy0 cx1 cy1
    lassign [probe metal4 $cx0 $cy0 $cx1 $cy1] tx0 ty0 tx1 ty1

    # Columns abut (the generator keeps its metal4 apart); rows leave the cap spacing.
    set px [expr {$bx1 - $bx0}]
    set py [expr {$by1 - $by0 + [i 0.6]}]
    for {set k 1} {$k < $n} {incr k} {
        place $def c$k [expr {($k % $cols) * $px}] [expr {($k / $cols) * $py}]
    }
    for {set r 0} {$r < $rows - 1} {incr r} {
        set above [expr {min($cols, $n - ($r + 1) * $cols)}]
        rect metal3 $bx0 [expr {$r * $py + $by1}] [expr {($above - 1) * $px + $bx1}] \
            [expr {($r + 1) * $py + $by0}]
    }

    set bar_y0 [expr {($rows - 1) * $py + $by1 + [i 0.3]}]
    set bar_y1 [expr {$bar_y0 + [i 1.0]}]
    set bar_x1 [expr {($cols - 1) * $px + $bx1}]
    rect metal4 $bx0 $bar_y0 $bar_x1 $bar_y1
    set hs [expr {[i 1.0] / 2}]
    for {set c 0} {$c < $cols} {incr c} {
        set xc [expr {$c * $px + ($tx0 + $tx1) / 2}]
        rect metal4 [expr {$xc - $hs}] $ty0 [expr {$xc + $hs}] $bar_y1
    }
    set pins [dict create \
        top0 [list metal4 $bx0 $bar_y0 $bar_x1 $bar_y1] \
        bottom0 [list metal3 $bx0 $by0 [expr {$bx0 + [i 0.3]}] [expr {($rows - 1) * $py + $by1}]]]
    return [result $pins]
}
