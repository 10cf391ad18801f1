# Start from an empty cell, since the build folder may hold the last run's.
file delete -force rovfbb_core.mag rovfbb_core.lef
load rovfbb_core
snap internal

# HELPERS
# Every coordinate below is in um, in the core's frame.
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.5}} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vwire {layer x y1 y2 {w 0.5}} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# A wire through the points x1 y1 x2 y2 ..., each segment run on by half its
# width so that the bends are square.
proc path {layer w points} {
    set h [expr {$w / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# A stack of contacts at (x, y) from one metal up to another, each cut
# square, with the metal below and above grown around it by their margins.
set cuts {
    m1 {via1 m2 0.4 0.1 0.1}
    m2 {via2 m3 0.4 0.1 0.1}
    m3 {via3 m4 0.4 0.1 0.1}
    m4 {via4 m5 1.2 0.05 0.2}
}
proc stack {x y from to} {
    set layer $from
    while {$layer ne $to} {
        lassign [dict get $::cuts $layer] cut above size below_margin above_margin
        set h [expr {$size / 2.0}]
        foreach metal [list $layer $above] margin [list $below_margin $above_margin] {
            set g [expr {$h + $margin}]
            rect $metal [expr {$x - $g}] [expr {$y - $g}] [expr {$x + $g}] [expr {$y + $g}]
        }
        rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        set layer $above
    }
}

# Cut arrays from one metal up to another over a box, with every metal of the
# stack painted over the whole box. Magic fills each contact area with as many
# cuts as its rules allow.
set metals {m1 m2 m3 m4 m5}
proc via_array {x1 y1 x2 y2 from to} {
    set first [lsearch $::metals $from]
    set last [lsearch $::metals $to]
    foreach metal [lrange $::metals $first $last] { rect $metal $x1 $y1 $x2 $y2 }
    for {set level [expr {$first + 1}]} {$level <= $last} {incr level} {
        set inset [expr {$level == 4 ? 0.2 : 0.1}]
        box [expr {$x1 + $inset}]um [expr {$y1 + $inset}]um [expr {$x2 - $inset}]um [expr {$y2 - $inset}]um
        sky130::via${level}_draw
    }
}

# A drawn leaf with its own origin at (x, y), mirrored left to right if asked.
proc leaf {cell x y {orientation 0}} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
}

proc pin {name index layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    label $name c $layer
    port make $index
}

# FLOOR PLAN
# The mirror stands on the left, turned over so that its gate ports face
# the RF cells. The common-gate cell sits beside it with the common-source
# cell under it, and the ladder on the right with Cout under it. The corridor
# between the common-source and common-gate cells carries VB and VDD.
# Routes between leaves run on metal 3 and 4, and on metal 5 over the MIMs.
set cs_x 54.2
set cs_y 5.7
set cg_x 74.4
set cg_y 57.2
set ladder_x 101.265
set ladder_y 20.0
set top 117.41        ;# top edge of the common-gate cell
set edge 120.0        ;# top edge of the core, over the mode-pin strip
set bottom -2.5
set vss_y -1.5
set vb_y 18.6
set vdd_y 20.4
set cout_x 90.5       ;# under M2's drain port
set cout_y 35.0

proc cs {x y} { return [list [expr {$::cs_x + $x}] [expr {$::cs_y + $y}]] }
proc cg {x y} { return [list [expr {$::cg_x + $x}] [expr {$::cg_y + $y}]] }
proc ladder {x y} { return [list [expr {$::ladder_x + $x}] [expr {$::ladder_y + $y}]] }
proc mirror {x y} { return [list [expr {34.54 - $x}] [expr {0.21 + $y}]] }   ;# turned over

# LEAVES
leaf rovfbb_cs $cs_x $cs_y
leaf rovfbb_cg $cg_x $cg_y
leaf rovfbb_ladder $ladder_x $ladder_y
leaf rovfbb_mirror 34.54 0.21 h

# COUT
# The generator's bottom plate contact column sits on the right, at metal 4.
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cout w 13.75 l 13.75
select cell cout
set unit [cif scale out]
lassign [box values] x1 y1 x2 y2
move e [expr {$cout_x - ($x1 + $x2) / 2.0 * $unit}]um
move n [expr {$cout_y - ($y1 + $y2) / 2.0 * $unit}]um
lassign [box values] x1 y1 x2 y2
set cout_right [expr {$x2 * $unit}]
set cout_bottom [expr {$y1 * $unit}]
set cout_top [expr {$y2 * $unit}]
select clear

# RFIN
# The pin stands under M1's gate port, so the RF route is 10 um of 2.2 um
# metal 4. VG1 comes down on metal 4 in the gap beside the mirror and joins it
# above the common-source cell.
lassign [mirror 0.79 64.0] x_vg y_vg1
lassign [mirror 0.79 65.2] x_vg y_vg2
lassign [cs -1.55 2.89] x_rfin y_g
set x_vg1 35.5
set y_join 16.0
hwire m3 $y_vg1 [expr {$x_vg - 0.5}] [expr {$x_vg1 + 0.3}] 0.6
stack $x_vg1 $y_vg1 m3 m4
vwire m4 $x_vg1 $y_join $y_vg1 0.6
hwire m4 $y_join $x_vg1 $x_rfin 0.6
vwire m4 $x_rfin $y_g $y_join 0.6
vwire m4 $x_rfin $bottom [expr {$y_g + 1.2}] 2.2

# G2
# VG2 crosses Cg2 on metal 5 and drops onto M2's gate port, beside the MIM,
# because a cut over the MIM's own contacts is refused.
set x_g2 36.9
hwire m3 $y_vg2 [expr {$x_vg - 0.5}] [expr {$x_g2 + 0.3}] 0.6
stack $x_g2 $y_vg2 m3 m5
lassign [cg -2.5 1.25] x_cgg y_cgg
path m5 1.6 [list $x_g2 $y_vg2 $x_cgg $y_vg2 $x_cgg $y_cgg]
stack $x_cgg $y_cgg m4 m5

# S1
# M1's source port hangs under Cex on metal 3 and drops to the bottom edge.
lassign [cs -9.81 -3.4] x_s1 y_s1
vwire m3 $x_s1 $bottom $y_s1 2.5

# D1
# The pin stands under M1's drain port, so the DC path to L5 is 9 um of
# 2.4 um metal 4 with no cut. C4 is reached by a branch that carries no DC, on
# metal 5 up beside M2 onto a metal 4 pad that runs onto the top plate of the
# lowest C4 unit.
lassign [cs 18.8 2.4] x_d1 y_d
vwire m4 $x_d1 $bottom [expr {$y_d - 1.3}] 2.4
set x_c4 76.7            ;# clear of D2 and Cout, which would couple D2 back to D1
set w_c4 4.4
lassign [cg 9.35 9.8] x_tab y_tab
set y_c4 [expr {$y_tab - 1.7}]
rect m4 [expr {$x_d1 - 1.2}] [expr {$y_d - 1.7}] [expr {$x_c4 + $w_c4 / 2}] [expr {$y_d + 1.7}]
via_array [expr {$x_c4 - $w_c4 / 2}] [expr {$y_d - 1.7}] [expr {$x_c4 + $w_c4 / 2}] [expr {$y_d + 1.7}] m4 m5
vwire m5 $x_c4 $y_d $y_c4 $w_c4
rect m4 [expr {$x_c4 - $w_c4 / 2}] [expr {$y_c4 - 1.7}] [expr {$x_tab + 2.0}] [expr {$y_tab + 1.4}]
via_array [expr {$x_c4 - $w_c4 / 2}] [expr {$y_c4 - 1.7}] [expr {$x_c4 + $w_c4 / 2}] $y_tab m4 m5

# S2
# M2's source riser is the S2 port. It climbs to metal 5 there and runs to
# the top edge over C4.
lassign [cg 13.6 6.0] x_s2 y_s2
via_array [expr {$x_s2 - 1.7}] [expr {$y_s2 - 1.7}] [expr {$x_s2 + 1.7}] [expr {$y_s2 + 1.7}] m3 m5
vwire m5 $x_s2 [expr {$y_s2 - 1.7}] $edge 4.4

# D2
# M2's drain port is on metal 5. It runs straight down to the bottom edge for
# Lload, over Cout, and lands on Cout's top plate where it passes.
lassign [cg 13.6 -0.35] x_d2 y_d2
vwire m5 $x_d2 $bottom [expr {$y_d2 + 1.52}] 4.4
set y_land [expr {$cout_top + 1.3}]       ;# via4 pad over the top plate's upper edge
rect m4 [expr {$x_d2 - 1.7}] [expr {$cout_top - 1.0}] [expr {$x_d2 + 1.7}] [expr {$y_land + 1.7}]
via_array [expr {$x_d2 - 1.7}] [expr {$y_land - 1.7}] [expr {$x_d2 + 1.7}] [expr {$y_land + 1.7}] m4 m5

# RFOUT
# Cout's bottom plate is met from below by a wide metal 3 strap, which runs to
# the bottom edge under the VB and VDD runs on metal 4.
set x_rfout $cout_x
vwire m3 $x_rfout $bottom [expr {$cout_bottom + 0.3}] 6.0

# VB AND VDD
# Each RF cell's p-well ring (B) and n-well ring (NW) are reached at their
# metal 1 ports and joined in the corridor, VB on metal 4 towards the
# ladder and VDD on metal 4 towards its pin.
lassign [cs 4.6 -1.3] x y
stack $x $y m1 m4
vwire m4 $x $y $vb_y
set vb_x1 $x
lassign [cs 3.4 -3.03] x y
stack $x $y m1 m4
vwire m4 $x $y $vdd_y
set vdd_x1 $x
lassign [cg 3.6 -2.1] x y
stack $x $y m1 m3
vwire m3 $x $vb_y $y 0.4
stack $x $vb_y m3 m4
lassign [cg 4.6 -3.83] x y
stack $x $y m1 m3
vwire m3 $x $vdd_y $y 0.4
stack $x $vdd_y m3 m4

set x_gap 99.6          ;# between the common-gate cell and the ladder
hwire m4 $vdd_y $vdd_x1 $x_gap
stack $x_gap $vdd_y m3 m4
vwire m3 $x_gap $bottom $vdd_y 0.6

# The ladder's VB strip rises on metal 4 to its top edge, over the switch
# tree, where nothing else of the ladder is on metal 4. VB climbs the gap
# beside the common-gate cell and meets the strip there.
lassign [ladder 46.9 88.0] x_vb y_vb
hwire m4 $vb_y $vb_x1 [expr {$x_gap + 1.0}]
vwire m4 [expr {$x_gap + 1.0}] $vb_y [expr {$y_vb + 0.25}]
hwire m4 $y_vb [expr {$x_gap + 1.0}] [expr {$x_vb + 0.25}]

# MODE PINS
# LOOP and PD run on metal 2 in a strip over the top edge of the leaves, from
# the mirror's ports to the ladder's, and leave the core above the mirror.
# VB's strip in the ladder goes on up to the core's edge for the sensor.
set y_loop 118.3
set y_pd 119.3
lassign [mirror 1.30 116.25] x_mloop y_mirror
lassign [mirror 3.25 116.25] x_mpd y
lassign [ladder 41.25 96.3] x_lloop y_ladder
lassign [ladder 44.75 96.3] x_lpd y
foreach {x_from x_to y} [list $x_mloop $x_lloop $y_loop $x_mpd $x_lpd $y_pd] {
    vwire m3 $x_from [expr {$y_mirror - 0.5}] $edge 0.6
    stack $x_from $y m2 m3
    hwire m2 $y $x_from $x_to 0.5
    stack $x_to $y m2 m3
    vwire m3 $x_to $y_ladder [expr {$y + 0.3}] 0.6
}
lassign [ladder 46.9 96.0] x_vb_pin y
vwire m4 $x_vb_pin $y $edge 1.33

# VSS
# One metal 2 bar along the bottom edge joins the substrate rings of every
# leaf. The rings also tap the substrate, so this is the one VSS.
hwire m2 $vss_y 0.0 [lindex [ladder 94.0 0] 0] 1.6
lassign [mirror 34.04 5.0] x y
vwire m3 $x $vss_y $y 0.6
stack $x $vss_y m2 m3
lassign [cs 4.0 -4.6] x y
vwire m1 $x $vss_y $y 0.6
stack $x $vss_y m1 m2
lassign [cg -35.8 7.5] x_cgvss y
vwire m3 $x_cgvss $vss_y $y 0.6
stack $x_cgvss $vss_y m2 m3
# The ladder's VSS strap stands on metal 3 along its left edge, so the
# drop runs on inside the strap up to the port.
lassign [ladder 1.0 78.56] x_lvss y
vwire m3 $x_lvss $vss_y $y 0.6
stack $x_lvss $vss_y m2 m3

# PORTS
# The mirror's IREF bus ends 0.05 um under the leaves' top edge.
set index 1
lassign [mirror 5.6 116.0] x_iref y
rect m4 [expr {$x_iref - 0.5}] [expr {$top - 1.0}] [expr {$x_iref + 0.5}] $edge
foreach {name layer x1 y1 x2 y2} [list \
    RFIN  m4 [expr {$x_rfin - 1.1}] $bottom [expr {$x_rfin + 1.1}] [expr {$bottom + 1.0}] \
    S1    m3 [expr {$x_s1 - 1.25}] $bottom [expr {$x_s1 + 1.25}] [expr {$bottom + 1.0}] \
    D1    m4 [expr {$x_d1 - 1.2}] $bottom [expr {$x_d1 + 1.2}] [expr {$bottom + 1.0}] \
    S2    m5 [expr {$x_s2 - 2.2}] [expr {$edge - 1.0}] [expr {$x_s2 + 2.2}] $edge \
    D2    m5 [expr {$x_d2 - 2.2}] $bottom [expr {$x_d2 + 2.2}] [expr {$bottom + 1.0}] \
    RFOUT m3 [expr {$x_rfout - 3.0}] $bottom [expr {$x_rfout + 3.0}] [expr {$bottom + 1.0}] \
    VDD   m3 [expr {$x_gap - 0.3}] $bottom [expr {$x_gap + 0.3}] [expr {$bottom + 1.0}] \
    VDD18 m3 {*}[ladder 93.665 88.4] {*}[ladder 94.065 89.0] \
    VSS   m2 0.0 [expr {$vss_y - 0.8}] 2.0 [expr {$vss_y + 0.8}] \
    IREF  m4 [expr {$x_iref - 0.5}] [expr {$edge - 1.0}] [expr {$x_iref + 0.5}] $edge \
    B2    m3 {*}[ladder 93.665 96.0] {*}[ladder 94.065 96.4] \
    B1    m3 {*}[ladder 93.665 94.0] {*}[ladder 94.065 94.4] \
    B0    m3 {*}[ladder 93.665 92.0] {*}[ladder 94.065 92.4] \
    LOOP  m3 [expr {$x_mloop - 0.3}] [expr {$edge - 1.0}] [expr {$x_mloop + 0.3}] $edge \
    PD    m3 [expr {$x_mpd - 0.3}] [expr {$edge - 1.0}] [expr {$x_mpd + 0.3}] $edge \
    VB    m4 [expr {$x_vb_pin - 0.665}] [expr {$edge - 1.0}] [expr {$x_vb_pin + 0.665}] $edge \
] {
    pin $name $index $layer $x1 $y1 $x2 $y2
    incr index
}

# SAVE
# Only the core and Cout are written, so the leaves stay as their own scripts left them.
cellname delete (UNNAMED)
select top cell
writeall force rovfbb_core [instance list celldef cout]
gds write rovfbb_core
lef write rovfbb_core -hide
quit -noprompt
