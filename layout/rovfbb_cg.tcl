# Start from an empty cell, since the build folder may hold the last run's.
file delete -force rovfbb_cg.mag
load rovfbb_cg
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
}

# Move a generated instance so that its centre lands on x, y.
proc centre {name x y} {
    select cell $name
    set size [box size]
    set half_w [expr {[magic::i2u [lindex $size 0]] / 2.0}]
    set half_h [expr {[magic::i2u [lindex $size 1]] / 2.0}]
    move to [expr {$x - $half_w}]um [expr {$y - $half_h}]um
    select clear
}

# M2
# Drawn as M1 is: the diffusion starts at x = 0, the gate contact rows sit
# at y = 0 and y = 5.55, and the stagger of the gate contacts is switched
# off so that the bars below contact every finger at both ends.
place 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt m2 w 5 l 0.15 nf 12 \
    topc 1 botc 1 min_allc 0 guard 0

# GATE BARS
foreach {y1 y2} {0 0.33 5.55 5.88} {rect poly 0.22 $y1 5.83 $y2}
foreach {y1 y2} {0.08 0.25 5.63 5.80} {rect li 0.22 $y1 5.83 $y2}
foreach {y1 y2} {-0.25 0.28 5.60 6.13} {rect m1 -1.7 $y1 5.81 $y2}
rect m1 -1.7 -0.25 -1.2 6.13

# DUMMY POLY
# Poly must clear the diffusion by 0.075 um, so the dummies stand on field
# oxide 0.09 um beyond the finger pitch. They are tied to the p-well ring.
foreach x {-0.185 6.235} {
    rect poly [expr {$x - 0.075}] -0.78 [expr {$x + 0.075}] 5.88
    rect poly [expr {$x - 0.135}] -0.78 [expr {$x + 0.135}] -0.45
    rect pc [expr {$x - 0.085}] -0.70 [expr {$x + 0.085}] -0.53
    rect li [expr {$x - 0.085}] -1.10 [expr {$x + 0.085}] -0.45
}

# SOURCE AND DRAIN STRAPS
# The source takes the upper half and rises on metal 3 to the bottom plate
# of C4. The drain takes the lower half and leaves on metal 2 to the right.
for {set j 0} {$j <= 6} {incr j} {
    set x [expr {0.145 + 0.96 * $j}]
    place [expr {$x - 0.13}] 3.30 [expr {$x + 0.13}] 4.50
    sky130::via1_draw
}
rect m2 -0.2 3.2 6.25 4.6
place 0 3.4 6.05 4.4
sky130::via2_draw
rect m3 -0.2 3.15 6.25 10.9

for {set j 0} {$j <= 5} {incr j} {
    set x [expr {0.625 + 0.96 * $j}]
    place [expr {$x - 0.13}] 1.10 [expr {$x + 0.13}] 2.30
    sky130::via1_draw
}
rect m2 0.4 1.0 10.6 2.4

# P-WELL RING ON B
place -0.9 -1.1 6.95 6.98
sky130::subconn_guard_draw
place 2.0 -1.185 4.0 -1.015
sky130::mcon_draw

# DEEP N-WELL WITH ITS N-WELL RING ON NW
place -2.6 -2.8 8.68 8.7
sky130::deep_nwell_draw
place 2.0 -2.915 4.0 -2.745
sky130::mcon_draw

# C4
# Two units of 22.3 um in one column above M2. The generator joins the units
# of a column, and the source riser meets the bottom plate at its lower edge.
place 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c4 w 22.3 l 22.3 nx 1 ny 2
centre c4 10.08 33.7

# CG2
# Three units of 28.8 um in one column, because the generator does not join
# the top plates of side-by-side columns. Mirrored so that the bottom plate
# contact faces away from M2 and the gate reaches the top plate on metal 4.
place 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cg2 w 28.8 l 28.8 nx 1 ny 3
select cell cg2
sideways
select clear
centre cg2 -19.33 12.0

place -1.7 5.63 -1.2 6.13
sky130::via1_draw
sky130::via2_draw
sky130::via3_draw
rect m4 -6.0 5.63 -1.2 6.13

# SUBSTRATE TAP RING ON VSS
# The bottom plate of Cg2 reaches the ring through a stack on its left side.
place -36.2 -35.1 23.7 59.1
sky130::subconn_guard_draw
place -36.285 7.0 -36.115 17.0
sky130::mcon_draw
place -36.33 7.0 -36.07 17.0
sky130::via1_draw
place -36.34 7.0 -36.06 17.0
sky130::via2_draw
rect m3 -36.4 7.0 -34.3 17.0

# PORTS
set index 1
foreach {name layer x1 y1 x2 y2} {
    D1  m4 8.0 44.0 10.0 46.0
    S2  m3 2.0 8.0 4.0 9.0
    G   m4 -3.5 5.63 -2.5 6.13
    D   m2 9.8 1.0 10.6 2.4
    B   m1 2.0 -1.215 4.0 -0.985
    NW  m1 2.0 -2.945 4.0 -2.715
    VSS m1 -36.315 10.0 -36.085 14.0
} {
    place $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    incr index
}

select top cell
writeall force
gds write rovfbb_cg
quit -noprompt
