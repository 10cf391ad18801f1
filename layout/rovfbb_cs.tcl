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
# The diffusion starts at x = 0 and the gate contact rows at y = 0 and
# y = 5.55, with the drain and source columns 0.48 um apart. At L 0.15 the
# kit staggers the gate contacts, so the stagger is switched off (min_allc 0)
# and the contact rows are merged into bars below, which contacts every
# finger at both ends.
place 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt m1 w 5 l 0.15 nf 16 \
    topc 1 botc 1 min_allc 0 guard 0

# GATE BARS
foreach {y1 y2} {0 0.33 5.55 5.88} {rect poly 0.22 $y1 7.75 $y2}
foreach {y1 y2} {0.08 0.25 5.63 5.80} {rect li 0.22 $y1 7.75 $y2}
foreach {y1 y2} {-0.25 0.28 5.60 6.13} {rect m1 -1.7 $y1 7.73 $y2}
rect m1 -1.7 -0.25 -1.2 6.13

# DUMMY POLY
# Poly must clear the diffusion by 0.075 um, so the dummies stand on field
# oxide 0.09 um beyond the finger pitch. They are tied to the p-well ring.
foreach x {-0.185 8.155} {
    rect poly [expr {$x - 0.075}] -0.78 [expr {$x + 0.075}] 5.88
    rect poly [expr {$x - 0.135}] -0.78 [expr {$x + 0.135}] -0.45
    rect pc [expr {$x - 0.085}] -0.70 [expr {$x + 0.085}] -0.53
    rect li [expr {$x - 0.085}] -1.10 [expr {$x + 0.085}] -0.45
}

# SOURCE AND DRAIN STRAPS
# The outer columns and every second one are the source, on metal 2 and
# metal 3 across the lower half. The drain leaves on metal 2 to the right.
for {set j 0} {$j <= 8} {incr j} {
    set x [expr {0.145 + 0.96 * $j}]
    place [expr {$x - 0.13}] 1.10 [expr {$x + 0.13}] 2.30
    sky130::via1_draw
}
rect m2 -0.2 1.0 8.2 2.4
place 0 1.2 8.0 2.2
sky130::via2_draw
rect m3 -3.1 0.95 8.05 2.45

for {set j 0} {$j <= 7} {incr j} {
    set x [expr {0.625 + 0.96 * $j}]
    place [expr {$x - 0.13}] 3.30 [expr {$x + 0.13}] 4.50
    sky130::via1_draw
}
rect m2 0.4 3.2 11.6 4.6

# P-WELL RING ON B
place -0.9 -1.1 8.87 6.98
sky130::subconn_guard_draw
place 3.0 -1.185 5.0 -1.015
sky130::mcon_draw

# DEEP N-WELL WITH ITS N-WELL RING ON NW
place -2.6 -2.8 10.6 8.7
sky130::deep_nwell_draw
place 3.0 -2.915 5.0 -2.745
sky130::mcon_draw

# CEX
# Mirrored so that its bottom plate contact faces away from M1 and the top
# plate reaches the gate stack on metal 4 alone. The source strap on
# metal 3 joins the bottom plate directly. The gate stack keeps 1.34 um from
# the MIM layer, the spacing that other metal 3 needs.
place -12.6 -1.0 -12.6 -1.0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cex w 7.8 l 7.8
select cell cex
sideways
select clear

place -1.7 5.63 -1.2 6.13
sky130::via1_draw
sky130::via2_draw
sky130::via3_draw
rect m4 -3.7 5.63 -1.2 6.13

# SUBSTRATE TAP RING ON VSS
place -14.1 -4.6 12.6 10.6
sky130::subconn_guard_draw
place 3.0 -4.685 5.0 -4.515
sky130::mcon_draw

# PORTS
set index 1
foreach {name layer x1 y1 x2 y2} {
    G   m1 -1.7 2.5 -1.2 3.0
    D   m2 10.8 3.2 11.6 4.6
    S   m3 -1.8 0.95 -1.2 2.45
    B   m1 3.0 -1.215 5.0 -0.985
    NW  m1 3.0 -2.945 5.0 -2.715
    VSS m1 3.0 -4.715 5.0 -4.485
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
