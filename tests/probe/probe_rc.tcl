# probe_rc: extraction probe (design-review finding R6).
# One nfet_01v8, one res_xhigh_po_0p69 and one pnp_05v5_W0p68L0p68, each drawn by
# Magic's own sky130 generators (magic::gencell -> sky130::*_draw), wired here.
#
#   M1  drain -> R1 -> OUT     gate G, source and body VSS
#   Q1  emitter E, base and collector VSS (diode-connected)
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         tests/probe/probe_rc.tcl
# Writes build/probe/probe_rc.gds.  All coordinates below are Magic internal units
# (0.005 um in sky130A, magscale 1 2).

set outdir build/probe
file mkdir $outdir

drc off
units internal
snap internal
cellname create probe_rc
load probe_rc
select top cell

# Place a generated instance so that its own origin lands at (x, y).
proc place_at {inst x y} {
    select cell $inst
    set def [instance list celldef $inst]
    set fb [cellname list property $def FIXED_BBOX]
    if {$fb != ""} {
        set ab [instance list abutment $inst]
        set ox [expr {[lindex $ab 0] - [lindex $fb 0]}]
        set oy [expr {[lindex $ab 1] - [lindex $fb 1]}]
    } else {
        # fixed device (kit layout, origin at its lower-left corner)
        set bv [box values]
        set ox [lindex $bv 0]
        set oy [lindex $bv 1]
    }
    set dx [expr {$x - $ox}]
    set dy [expr {$y - $oy}]
    if {$dx > 0} { move right $dx } elseif {$dx < 0} { move left [expr {-$dx}] }
    if {$dy > 0} { move up $dy } elseif {$dy < 0} { move down [expr {-$dy}] }
    select clear
}

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc port_label {name num x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    box $x1 $y1 $x2 $y2
    label $name c metal1
    port make $num
}

# ---- devices (Magic's generators) ------------------------------------------
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 M1 w 1.0 l 0.5 nf 1 m 1
place_at M1 0 0
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p69 R1 l 3.0 m 1 nx 1
place_at R1 800 0
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W0p68L0p68 Q1
place_at Q1 1400 -398

# ---- wiring in the top cell --------------------------------------------------
# M1 geometry (origin 0,0): source m1 -102..-56, drain m1 56..102 (y -100..100),
# gate pads -46..46 x 132..178 (and mirrored), guard ring li -210..210 x -274..274.
# R1 (origin 800,0): pads 741..859 x 289..710 (top) and -710..-289 (bottom),
# guard ring li 601..999 x -846..846.
# Q1 (origin 1400,-398): emitter m1 1715..1881 x -83..83, base ring li local
# 189..607, collector ring li local 26..770.

# M1 source to its guard ring (substrate) on li
rect locali -210 -30 -62 30

# drain -> R1 bottom terminal (metal1)
rect metal1 56 -40 660 40
rect metal1 580 -560 660 40
rect metal1 580 -560 800 -440

# gate -> G
rect metal1 -46 132 46 500

# R1 top terminal -> OUT
rect metal1 741 289 859 1000

# Q1 emitter -> E
rect metal1 1740 0 1856 700

# substrate taps -> VSS bus (mcon = viali in Magic)
#   M1 guard ring, bottom side
rect viali -100 -274 100 -240
rect metal1 -112 -1000 112 -228
#   R1 guard ring, bottom side
rect viali 720 -846 880 -812
rect metal1 708 -1000 892 -800
#   Q1 collector ring (local y 26..127) and base ring (local y 189..261), tied together
rect viali 1730 -348 1866 -298
rect viali 1730 -198 1866 -148
rect metal1 1718 -1000 1878 -136
#   bus
rect metal1 -300 -1000 2000 -900

# ---- ports (labelled on metal1 in the top cell) ----------------------------
port_label G   1 -46 420 46 500
port_label OUT 2 741 900 859 1000
port_label E   3 1740 600 1856 700
port_label VSS 4 -300 -1000 0 -900

select top cell
drc on
drc check
drc catchup
puts "PROBE_RC magic drc count: [drc list count total]"
gds write $outdir/probe_rc.gds
puts "PROBE_RC wrote $outdir/probe_rc.gds"
quit -noprompt
