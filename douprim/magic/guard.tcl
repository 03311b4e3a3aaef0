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
