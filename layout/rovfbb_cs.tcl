# Start from an empty cell, since the build folder may hold the last run's.
file delete -force rovfbb_cs.mag
load rovfbb_cs
snap internal  ;# some edges sit on the 5 nm grid

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
}

# M1
# The diffusion spans x = 0 to 15.65 and y = 0.44 to 2.94, with the drain and
# source columns 0.48 um apart. The procedure's gate contacts are left out
# (topc 0, botc 0), since one licon per finger end would cost 2.4 ohm. The
# gate bars below carry denser licon rows instead.
place 0 0.31 0 0.31
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt m1 w 2.5 l 0.15 nf 32 \
    topc 0 botc 0 min_allc 0 guard 0

# GATE BARS
# Each poly bar carries two rows of licon and mcon at the minimum pitch. The
# gate stays on metal 1 up to a single via stack, because every fF on G
# lowers fT, and metal 2 to metal 4 along both bars would add 9 fF.
foreach {poly_y1 poly_y2 inner_y1 inner_y2 outer_y1 outer_y2 m1_y1 m1_y2} {
    -0.36 0.33 0.08 0.25 -0.28 -0.11 -0.71 0.28
    3.05 3.74 3.13 3.30 3.49 3.66 3.10 4.09
} {
    rect poly 0.22 $poly_y1 15.43 $poly_y2
    rect li 0.35 [expr {min($inner_y1, $outer_y1)}] 15.30 [expr {max($inner_y2, $outer_y2)}]
    foreach {y1 y2} [list $inner_y1 $inner_y2 $outer_y1 $outer_y2] {
        rect pc 0.43 $y1 15.22 $y2
        rect mcon 0.30 $y1 15.35 $y2
    }
    rect m1 -2.65 $m1_y1 15.55 $m1_y2
}
rect m1 -2.65 -0.71 -0.45 4.09

# DUMMY POLY
# Poly must clear the diffusion by 0.075 um, so the dummies stand on field
# oxide 0.09 um beyond the finger pitch. They are tied to the p-well ring.
foreach x {-0.185 15.835} {
    rect poly [expr {$x - 0.075}] -0.98 [expr {$x + 0.075}] 3.74
    rect poly [expr {$x - 0.135}] -0.98 [expr {$x + 0.135}] -0.65
    rect pc [expr {$x - 0.085}] -0.90 [expr {$x + 0.085}] -0.73
    rect li [expr {$x - 0.085}] -1.30 [expr {$x + 0.085}] -0.65
}

# SOURCE AND DRAIN STRAPS
# The outer columns and every second one are the source, on metal 2 and
# metal 3 across the lower half, and the source leaves on metal 3 to the
# left. The drain takes the upper half and leaves on metal 3 to the right.
for {set j 0} {$j <= 32} {incr j} {
    set x [expr {0.145 + 0.48 * $j}]
    if {$j % 2 == 0} {
        place [expr {$x - 0.13}] 0.54 [expr {$x + 0.13}] 1.46
    } else {
        place [expr {$x - 0.13}] 1.92 [expr {$x + 0.13}] 2.84
    }
    sky130::via1_draw
}

rect m2 0 0.44 15.65 1.56
place 0.15 0.60 15.50 1.33
sky130::via2_draw
rect m3 -5.3 0.44 15.65 1.39

rect m2 0 1.78 15.65 2.94
place 0.15 1.96 15.50 2.76
sky130::via2_draw
rect m3 0 1.86 17.6 2.94

# DRAIN PORT
rect m3 17.6 1.1 20.0 3.7
place 17.8 1.3 19.8 3.5
sky130::via3_draw
rect m4 17.6 1.1 20.0 3.7

# P-WELL RING ON B
place -2.9 -1.3 16.55 4.68
sky130::subconn_guard_draw
place 3.0 -1.385 5.0 -1.215
sky130::mcon_draw

# DEEP N-WELL WITH ITS N-WELL RING ON NW
place -4.6 -3.0 18.25 6.38
sky130::deep_nwell_draw
place 3.0 -3.115 5.0 -2.945
sky130::mcon_draw

# CEX
# Mirrored so that its bottom plate contact faces away from M1 and the top
# plate reaches the gate on metal 4 alone. The source strap on metal 3 joins
# the bottom plate directly. Every metal 3 of the gate keeps 1.34 um from the
# MIM layer, the spacing that other metal 3 needs.
place -14.66 -2.41 -14.66 -2.41
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cex w 7.8 l 7.8
select cell cex
sideways
select clear

# GATE FEED
# The via stack stands on the metal 1 strap that joins the left ends of both
# bars. Its metal 4 is the G port and reaches the top plate of Cex.
place -2.55 1.79 -0.55 3.99
sky130::via1_draw
sky130::via2_draw
sky130::via3_draw
rect m2 -2.65 1.69 -0.45 4.09
rect m3 -2.65 1.69 -0.45 4.09
rect m4 -2.65 1.69 -0.45 4.09
rect m4 -5.6 2.2 -2.65 3.69

# SOURCE PORT
rect m3 -11.06 -4.4 -8.56 -2.41

# SUBSTRATE TAP RING ON VSS
place -16.16 -4.8 20.25 8.28
sky130::subconn_guard_draw
place 3.0 -4.885 5.0 -4.715
sky130::mcon_draw

# PORTS
set index 1
foreach {name layer x1 y1 x2 y2} {
    G   m4 -2.65 1.69 -0.45 4.09
    D   m4 17.6 1.1 20.0 3.7
    S   m3 -11.06 -4.4 -8.56 -2.41
    B   m1 3.0 -1.415 5.0 -1.185
    NW  m1 3.0 -3.145 5.0 -2.915
    VSS m1 3.0 -4.915 5.0 -4.685
} {
    place $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    incr index
}

# SAVE
# Magic's empty start-up cell is dropped, or writeall stops to ask for its name.
cellname delete (UNNAMED)
select top cell
writeall force
gds write rovfbb_cs
quit -noprompt
