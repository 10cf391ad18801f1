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

# Draw a cut array over the box with the kit's procedure, which adds the
# enclosing metals.
proc cuts {kind x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    sky130::${kind}_draw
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

# The band from near to far um outside the diffusion edge at y = edge.
proc band {edge near far} {
    if {$edge == 0} {
        return [list [expr {-$far}] [expr {-$near}]]
    }
    return [list [expr {$edge + $near}] [expr {$edge + $far}]]
}

# M2
# The diffusion spans x 0 to 11.81 and y 0 to 2.5, with the source columns
# at x = 0.145 + 0.96 j and the drain columns 0.48 um to their right. The
# generator's gate contacts are left off, since one cut per finger end is
# too few, and the bars below contact both ends of every finger.
# The device is flattened into the cell. Left as an instance, its overlap
# with the bars made Magic add a second, offset set of licon and mcon cuts.
place 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt m2 w 2.5 l 0.15 nf 24 \
    topc 0 botc 0 guard 0
centre m2 5.905 1.25
set device [instance list celldef m2]
flatten -doinplace m2
cellname delete $device

# GATE BARS
# Each bar merges the finger ends 0.075 um off the diffusion and carries
# two rows of licon at the minimum pitch, with mcon over them. Metal 1 to
# metal 4 strips run along the whole bar with via arrays between them, and
# metal 4 joins them to Cg2 on the left.
foreach edge {0 2.5} {
    lassign [band $edge 0.075 0.78] y1 y2
    rect poly 0.22 $y1 11.59 $y2
    lassign [band $edge 0.19 0.78] y1 y2
    rect li 0.22 $y1 11.59 $y2
    lassign [band $edge 0.19 0.70] y1 y2
    rect pc 0.30 $y1 11.51 $y2
    lassign [band $edge 0.19 0.72] y1 y2
    cuts mcon 0.30 $y1 11.51 $y2

    lassign [band $edge 0.16 1.45] y1 y2
    rect m1 0.22 $y1 11.59 $y2
    rect m2 0.17 $y1 11.64 $y2
    rect m4 0.0 $y1 11.64 $y2
    lassign [band $edge 0.21 1.40] y1 y2
    cuts via1 0.22 $y1 11.59 $y2
    lassign [band $edge 0.25 1.45] y1 y2
    rect m3 0.17 $y1 11.64 $y2
    lassign [band $edge 0.30 1.40] y1 y2
    cuts via2 0.22 $y1 11.59 $y2
    cuts via3 0.22 $y1 11.59 $y2
}

# DUMMY POLY
# Poly must clear the diffusion by 0.075 um, so the dummies stand on field
# oxide 0.09 um beyond the finger pitch. They are tied to the p-well ring.
foreach x {-0.185 11.995} {
    rect poly [expr {$x - 0.075}] -0.78 [expr {$x + 0.075}] 3.28
    rect poly [expr {$x - 0.135}] -0.78 [expr {$x + 0.135}] -0.45
    rect pc [expr {$x - 0.085}] -0.70 [expr {$x + 0.085}] -0.53
    rect li [expr {$x - 0.085}] -2.10 [expr {$x + 0.085}] -0.45
}

# SOURCE
# The source columns meet a metal 2 strap across the upper half, and metal
# 3 over it leaves to the right and rises into the bottom plate of C4.
for {set j 0} {$j <= 12} {incr j} {
    set x [expr {0.145 + 0.96 * $j}]
    cuts via1 [expr {$x - 0.13}] 1.50 [expr {$x + 0.13}] 2.42
}
rect m2 0.015 1.45 11.795 2.47
cuts via2 0.10 1.50 11.71 2.42
rect m3 0.05 1.475 15.0 2.445
rect m3 12.2 1.475 15.0 11.4

# DRAIN
# The drain columns meet a metal 2 strap across the lower half, which runs
# on to the right into a stack up to metal 5.
for {set j 0} {$j <= 11} {incr j} {
    set x [expr {0.625 + 0.96 * $j}]
    cuts via1 [expr {$x - 0.13}] 0.08 [expr {$x + 0.13}] 1.00
}
rect m2 0.495 0.03 15.0 1.05
rect m2 12.2 -1.75 15.0 1.05
cuts via2 12.25 -1.70 14.95 1.00
cuts via3 12.25 -1.70 14.95 1.00
rect m4 12.2 -1.75 15.0 1.05
cuts via4 12.2 -1.75 15.0 1.05

# P-WELL RING ON B
place -0.9 -2.1 12.71 4.6
sky130::subconn_guard_draw
cuts mcon 3.0 -2.185 5.0 -2.015

# DEEP N-WELL WITH ITS N-WELL RING ON NW
place -2.6 -3.8 14.41 6.3
sky130::deep_nwell_draw
cuts mcon 3.0 -3.915 5.0 -3.745

# C4
# Two units of 22.3 um in one column above M2. The generator joins the units
# of a column, and the source riser meets the bottom plate at its lower edge.
# D1 lands on the top plate strip that stands out above the column.
place 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c4 w 22.3 l 22.3 nx 1 ny 2
centre c4 10.08 33.7
rect m4 8.35 57.4 10.35 59.4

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

# GATE FEED
# Metal 4 joins the top plate of Cg2 to the strips of both bars. G is
# labelled on it beside the MIM, where a via4 can land.
rect m4 -6.0 -1.45 0.0 3.95

# SUBSTRATE TAP RING ON VSS
# The bottom plate of Cg2 reaches the ring through a stack on its left side.
place -36.2 -35.1 23.7 60.0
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
    D1  m4 8.35 57.4 10.35 59.4
    S2  m3 12.2 5.0 15.0 7.0
    G   m4 -3.5 0.25 -1.5 2.25
    D   m5 12.08 -1.87 15.12 1.17
    B   m1 3.0 -2.215 5.0 -1.985
    NW  m1 3.0 -3.945 5.0 -3.715
    VSS m1 -36.315 10.0 -36.085 14.0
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
gds write rovfbb_cg
quit -noprompt
