# douprim::guard CELL PARAMS: a closed, contacted tap ring around Magic's current box
# (set by the caller, in the coordinates the ring cell will be placed at, origin on
# origin). kind ptap: p+ tap in the substrate; kind ntap: n+ tap, with an n-well over
# the ring and all it encloses. The ring is l um clear of the box and w um wide: tap
# diffusion, local interconnect and metal1 each a full ring, with licon and mcon rows
# along each side (stopped short of the corners, which keeps the cuts apart).
# Pins: ring0, the ring's bottom side on metal1.
proc douprim::guard {cell params} {
    lassign [box values] x0 y0 x1 y1
    newcell $cell
    set c [i [dict get $params l]]
    set w [i [dict get $params w]]
    switch [dict get $params kind] {
        ptap { set tap psd; set cont psc }
        ntap { set tap nsd; set cont nsc }
        default { error "douprim::guard $cell: unknown kind [dict get $params kind]" }
    }
    # inner and outer edges
    set ix0 [expr {$x0 - $c}]; set iy0 [expr {$y0 - $c}]
    set ix1 [expr {$x1 + $c}]; set iy1 [expr {$y1 + $c}]
    set ox0 [expr {$ix0 - $w}]; set oy0 [expr {$iy0 - $w}]
    set ox1 [expr {$ix1 + $w}]; set oy1 [expr {$iy1 + $w}]
    foreach layer [list $tap locali metal1] {
        rect $layer $ox0 $oy0 $ox1 $iy0
        rect $layer $ox0 $iy1 $ox1 $oy1
        rect $layer $ox0 $iy0 $ix0 $iy1
        rect $layer $ix1 $iy0 $ox1 $iy1
    }
    # contact rows, 0.17 um wide down the middle of each side
    set e [expr {($w - [i 0.17]) / 2}]
    set inset [i 0.1]
    foreach layer [list $cont viali] {
        rect $layer [expr {$ix0 + $inset}] [expr {$oy0 + $e}] [expr {$ix1 - $inset}] [expr {$iy0 - $e}]
        rect $layer [expr {$ix0 + $inset}] [expr {$iy1 + $e}] [expr {$ix1 - $inset}] [expr {$oy1 - $e}]
        rect $layer [expr {$ox0 + $e}] [expr {$iy0 + $inset}] [expr {$ix0 - $e}] [expr {$iy1 - $inset}]
        rect $layer [expr {$ix1 + $e}] [expr {$iy0 + $inset}] [expr {$ox1 - $e}] [expr {$iy1 - $inset}]
    }
    if {$tap eq "nsd"} {
        set nw [i 0.18]
        rect nwell [expr {$ox0 - $nw}] [expr {$oy0 - $nw}] [expr {$ox1 + $nw}] [expr {$oy1 + $nw}]
    }
    return [result [dict create ring0 [list metal1 $ox0 $oy0 $ox1 $iy0]]]
}

# douprim::guard_rungs ROWS PARAMS: the rungs that a ring drawn by douprim::guard (PARAMS)
# around ROWS needs, so that every row is within a tap's reach. ROWS are the bboxes of the
# rows the ring encloses, stacked (in any order: sorted here, bottom first), in the ring's
# coordinates; the ring is
# drawn around their union. Magic's latch-up rules (LU.2, LU.3) grow each tap contact by
# 15 um (square steps, in the well or in the substrate): a row is taken as reached when its
# whole bbox lies within `reach` (half a um less) of the left or right side's contact row,
# or of the contact rows of the taps below and above it (the ring's bottom and top, or a
# rung). A row that is not gets a rung in the gap next to it: below, above or both, the
# fewest that reach it. A rung is a tap bar of the ring's width across the ring, `l` um
# clear of both rows, so the gap must be 2 l + w um at least; otherwise, or when a row is
# out of reach even with rungs on both sides, an error. Returns one {x0 y0 x1 y1} for
# each rung's tap bar (joined to the ring's sides), bottom first.
proc douprim::guard_rungs {rows params} {
    set rows [lsort -real -index 1 $rows]
    set c [i [dict get $params l]]
    set w [i [dict get $params w]]
    set e [expr {($w - [i 0.17]) / 2}]
    set reach [i 14.5]
    set ext [lindex $rows 0]
    foreach r $rows { set ext [union $ext $r] }
    lassign $ext x0 y0 x1 y1
    # inner edges of the sides' contact rows
    set lo [expr {$y0 - $c - $e}]
    set hi [expr {$y1 + $c + $e}]
    set rungs {}
    set n [llength $rows]
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $rows $k] rx0 ry0 rx1 ry1
        if {[far $rx0 $rx1 [expr {$x0 - $c - $e}] [expr {$x1 + $c + $e}]] <= $reach} {
            continue
        }
        set below [expr {$k > 0 && ($k - 1) in $rungs}]
        set done 0
        foreach try {{0 0} {1 0} {0 1} {1 1}} {
            lassign $try add_below add_above
            if {$add_below && ($below || $k == 0)} { continue }
            if {$add_above && $k == $n - 1} { continue }
            set b [expr {$below || $add_below ? [rung_y [lindex $rows $k-1] $c $w] + $w - $e : $lo}]
            set t [expr {$add_above ? [rung_y [lindex $rows $k] $c $w] + $e : $hi}]
            if {[far $ry0 $ry1 $b $t] <= $reach} {
                if {$add_below} { lappend rungs [expr {$k - 1}] }
                if {$add_above} { lappend rungs $k }
                set done 1
                break
            }
        }
        if {!$done} {
            error "douprim::guard_rungs: row $k ([um [lindex $rows $k]] um) is out of the taps'\
                reach even with rungs on both sides"
        }
    }
    set out {}
    foreach k [lsort -integer -unique $rungs] {
        set ty0 [rung_y [lindex $rows $k] $c $w]
        if {[lindex $rows $k+1 1] - ($ty0 + $w) < $c} {
            error "douprim::guard_rungs: rows $k and [expr {$k + 1}] need a tap rung between\
                them, but are [um [expr {[lindex $rows $k+1 1] - [lindex $rows $k 3]}]] um\
                apart; a rung needs [um [expr {2 * $c + $w}]] um"
        }
        lappend out [list [expr {$x0 - $c - $w}] $ty0 [expr {$x1 + $c + $w}] [expr {$ty0 + $w}]]
    }
    return $out
}

# Bottom of the rung's tap bar above row bbox `row`: l um clear of it.
proc douprim::rung_y {row c w} {
    return [expr {[lindex $row 3] + $c}]
}

# Farthest that a point of [a, b] lies from the nearer of lo and hi (lo <= a, b <= hi).
proc douprim::far {a b lo hi} {
    set m [expr {($lo + $hi) / 2.0}]
    if {$a <= $m && $m <= $b} { return [expr {($hi - $lo) / 2.0}] }
    if {$b < $m} { return [expr {$b - $lo}] }
    return [expr {$hi - $a}]
}

# Paints one rung (a tap bar {x0 y0 x1 y1} from douprim::guard_rungs) into the edit cell,
# the ring's: tap diffusion, local interconnect and metal1 over the whole bar, joined to
# the sides, and licon and mcon rows down its middle, 0.1 um short of the sides' inner
# edges (as the sides' own rows stop short of the corners).
proc douprim::guard_rung {params bar} {
    lassign $bar x0 y0 x1 y1
    set w [i [dict get $params w]]
    switch [dict get $params kind] {
        ptap { set tap psd; set cont psc }
        ntap { set tap nsd; set cont nsc }
        default { error "douprim::guard_rung: unknown kind [dict get $params kind]" }
    }
    foreach layer [list $tap locali metal1] {
        rect $layer $x0 $y0 $x1 $y1
    }
    set e [expr {($w - [i 0.17]) / 2}]
    set inset [i 0.1]
    foreach layer [list $cont viali] {
        rect $layer [expr {$x0 + $w + $inset}] [expr {$y0 + $e}] [expr {$x1 - $w - $inset}] \
            [expr {$y1 - $e}]
    }
}
