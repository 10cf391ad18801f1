# Start from an empty cell, since the build folder may hold the last run's.
file delete -force rovfbb_mirror.mag
load rovfbb_mirror
snap internal  ;# device edges sit on the 5 nm grid

# HELPERS
# Every coordinate below is in um.
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A square contact of side s at (x, y), with both metals grown by m around it.
proc via {type below above x y {s 0.4} {m 0.1}} {
    set h [expr {$s / 2.0}]
    set g [expr {$h + $m}]
    rect $below [expr {$x - $g}] [expr {$y - $g}] [expr {$x + $g}] [expr {$y + $g}]
    rect $above [expr {$x - $g}] [expr {$y - $g}] [expr {$x + $g}] [expr {$y + $g}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Place a kit device with its centre at (x, y), turned by a quarter if asked.
proc place {device name x y turn args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$turn} { rotate 90 }
    set unit [cif scale out]
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0 * $unit}]
    set dy [expr {$y - ($y1 + $y2) / 2.0 * $unit}]
    move e ${dx}um
    move n ${dy}um
    select clear
}

proc pin {name index layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# FLOOR PLAN
# One substrate ring (VSS) round the whole cell, its contact rows centred
# on x_l, x_r, y = 0 and y_top. The four Cfil units stand in one column, the
# IREF bus on metal 4 runs up their left side, the two chokes stand left of
# it, and the stack lies in a row along the bottom, under the lowest unit.
# The column keeps the cell narrow, so that the picture in doc/ shows the
# fingers. The loop-mode stack continues the row beyond the VSS column, and
# the two switches stand above the chokes, under the LOOP and PD ports.
set x_l 0.0
set x_bus 5.6          ;# centre of the IREF bus and of the IREF column
set x_c 19.9           ;# centre of the Cfil column
set x_r 34.33
set y_t 4.04           ;# centre of the stack's diffusion
set y_b 7.04           ;# where the IREF column meets the bus
set y_c0 21.34         ;# centre of the lowest unit
set cap_pitch 27.0
set y_top 116.04

# STACK
# Mr1, Mr2 and Mr3 in one row, 8 fingers of 2.5 um each (M1's finger), on a
# 4.8 um pitch, which keeps the gates on M1's 0.48 um grid across the gaps.
# Per device the source columns sit at -1.92, -0.96, 0, 0.96 and 1.92 um
# from its centre and the drain columns between them. At L 0.15 the kit
# staggers the gate contacts, so the stagger is switched off (min_allc 0) and
# the contact rows are merged into bars, as in rovfbb_cs.
set finger 2.5
set fingers 8
set half [expr {$fingers * 0.24}]        ;# centre to the outer source column
set edge [expr {$finger / 2.0}]          ;# centre to the diffusion edge
set pitch [expr {2 * $half + 0.96}]
set x_g $x_bus                   ;# IREF column: gates, drain of Mr1, chokes, Cfil
set x1 [expr {$x_g + $half + 1.595}]
set x2 [expr {$x1 + $pitch}]
set x3 [expr {$x2 + $pitch}]
set x_vss [expr {$x3 + $half + 1.44}]     ;# VSS column: source of Mr3, Cfil, port
foreach name {Mr1 Mr2 Mr3} x [list $x1 $x2 $x3] {
    place sky130_fd_pr__nfet_01v8_lvt $name $x $y_t 0 w $finger l 0.15 nf $fingers \
        topc 1 botc 1 min_allc 0 guard 0
}

# GATE BARS
set gx1 [expr {$x1 - $half + 0.075}]
set gx2 [expr {$x3 + $half - 0.075}]
foreach s {-1 1} {
    set yo [expr {$y_t + $s * ($edge + 0.11)}]
    set yi [expr {$y_t + $s * ($edge + 0.44)}]
    rect poly $gx1 [expr {min($yo, $yi)}] $gx2 [expr {max($yo, $yi)}]
    rect li $gx1 [expr {$y_t + $s * ($edge + 0.19)}] $gx2 [expr {$y_t + $s * ($edge + 0.36)}]
    rect m1 [expr {$x_g - 0.25}] [expr {$y_t + $s * ($edge + 0.16)}] [expr {$gx2 - 0.02}] [expr {$y_t + $s * ($edge + 0.69)}]
}
# The IREF column joins both bars and the chokes' lower ends, and rises to the bus.
rect m1 [expr {$x_g - 0.25}] [expr {$y_t - 3.19}] [expr {$x_g + 0.25}] [expr {$y_b + 0.3}]

# DUMMY POLY
# Poly must clear the diffusion by 0.075 um, so the dummies stand on field
# oxide 0.09 um beyond the finger pitch, one at each end of the row. Each is
# tied to the ring's bottom row in local interconnect.
foreach x [list [expr {$x1 - $half - 0.33}] [expr {$x3 + $half + 0.33}]] {
    rect poly [expr {$x - 0.075}] [expr {$y_t - 3.72}] [expr {$x + 0.075}] [expr {$y_t + $edge + 0.44}]
    rect poly [expr {$x - 0.135}] [expr {$y_t - 3.72}] [expr {$x + 0.135}] [expr {$y_t - 3.39}]
    rect pc [expr {$x - 0.085}] [expr {$y_t - 3.64}] [expr {$x + 0.085}] [expr {$y_t - 3.47}]
    rect li [expr {$x - 0.085}] 0.0 [expr {$x + 0.085}] [expr {$y_t - 3.39}]
}

# SOURCE AND DRAIN STRAPS
# Two metal 2 bands cross the row, 0.55 um below and above the centre. Mr1's
# source and Mr2's drain (n1) share the upper band, Mr2's source and Mr3's
# drain (n2) the lower one, so the stack needs no crossing. Mr1's drain leaves
# on the lower band to the IREF column, and Mr3's source on the upper band to
# the VSS column.
proc strap {xs y} {
    foreach x $xs {
        box [expr {$x - 0.13}]um [expr {$y - 0.3}]um [expr {$x + 0.13}]um [expr {$y + 0.3}]um
        sky130::via1_draw
    }
}
set y_lo [expr {$y_t - 0.55}]
set y_up [expr {$y_t + 0.55}]
proc cols {x offsets} { lmap o $offsets { expr {$x + $o} } }
set source {}
set drain {}
for {set k 0} {$k <= $fingers} {incr k} {
    set offset [expr {-$half + 0.48 * $k}]
    if {$k % 2} { lappend drain $offset } else { lappend source $offset }
}
set d_end [expr {$half - 0.28}]          ;# beyond the last drain column
set s_end [expr {$half + 0.2}]           ;# beyond the last source column

strap [concat $x_g [cols $x1 $drain]] $y_lo                  ;# IREF
rect m2 [expr {$x_g - 0.25}] [expr {$y_lo - 0.35}] [expr {$x1 + $d_end}] [expr {$y_lo + 0.35}]
strap [concat [cols $x1 $source] [cols $x2 $drain]] $y_up    ;# n1
rect m2 [expr {$x1 - $s_end}] [expr {$y_up - 0.35}] [expr {$x2 + $d_end}] [expr {$y_up + 0.35}]
strap [concat [cols $x2 $source] [cols $x3 $drain]] $y_lo    ;# n2
rect m2 [expr {$x2 - $s_end}] [expr {$y_lo - 0.35}] [expr {$x3 + $d_end}] [expr {$y_lo + 0.35}]
strap [cols $x3 $source] $y_up                               ;# VSS
rect m2 [expr {$x3 - $s_end}] [expr {$y_up - 0.35}] [expr {$x_vss + 0.3}] [expr {$y_up + 0.35}]

# LOOP STACK
# Mr4, Mr5 and Mr6 repeat the stack with loop_fingers fingers a segment, in
# the same orientation and segment order, right of the VSS column. The gate
# bars of the row run on to them in metal 1. Mr4's drain (nl) leaves on the
# lower band to the switch, and Mr6's source rises from the upper band into
# the VSS band on metal 3 overhead.
set loop_fingers 2      ;# Mr4 to Mr6 in the schematic carry W = 2.5 um times this
set loop_half [expr {$loop_fingers * 0.24}]
set loop_pitch [expr {2 * $loop_half + 0.96}]
set x4 [expr {$x_vss + 0.81 + $loop_half}]
set x5 [expr {$x4 + $loop_pitch}]
set x6 [expr {$x5 + $loop_pitch}]
foreach name {Mr4 Mr5 Mr6} x [list $x4 $x5 $x6] {
    place sky130_fd_pr__nfet_01v8_lvt $name $x $y_t 0 w $finger l 0.15 nf $loop_fingers \
        topc 1 botc 1 min_allc 0 guard 0
}

# gate bars
set lx1 [expr {$x4 - $loop_half + 0.075}]
set lx2 [expr {$x6 + $loop_half - 0.075}]
foreach s {-1 1} {
    set yo [expr {$y_t + $s * ($edge + 0.11)}]
    set yi [expr {$y_t + $s * ($edge + 0.44)}]
    rect poly $lx1 [expr {min($yo, $yi)}] $lx2 [expr {max($yo, $yi)}]
    rect li $lx1 [expr {$y_t + $s * ($edge + 0.19)}] $lx2 [expr {$y_t + $s * ($edge + 0.36)}]
    rect m1 [expr {$gx2 - 0.1}] [expr {$y_t + $s * ($edge + 0.16)}] [expr {$lx2 - 0.02}] [expr {$y_t + $s * ($edge + 0.69)}]
}

# dummy poly, the left one under nl's jog
set x_jog [expr {$x4 - $loop_half - 0.33}]
foreach x [list $x_jog [expr {$x6 + $loop_half + 0.33}]] {
    rect poly [expr {$x - 0.075}] [expr {$y_t - 3.72}] [expr {$x + 0.075}] [expr {$y_t + $edge + 0.44}]
    rect poly [expr {$x - 0.135}] [expr {$y_t - 3.72}] [expr {$x + 0.135}] [expr {$y_t - 3.39}]
    rect pc [expr {$x - 0.085}] [expr {$y_t - 3.64}] [expr {$x + 0.085}] [expr {$y_t - 3.47}]
    rect li [expr {$x - 0.085}] 0.0 [expr {$x + 0.085}] [expr {$y_t - 3.39}]
}

# straps
proc columns {fingers} {
    set half [expr {$fingers * 0.24}]
    set source {}
    set drain {}
    for {set k 0} {$k <= $fingers} {incr k} {
        if {$k % 2} { lappend drain [expr {-$half + 0.48 * $k}] } else { lappend source [expr {-$half + 0.48 * $k}] }
    }
    return [list $source $drain]
}
proc band {xs y {from {}}} {
    strap $xs $y
    set xs [lsort -real [concat $xs $from]]
    rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.35}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.35}]
}
lassign [columns $loop_fingers] loop_source loop_drain
band [cols $x4 $loop_drain] $y_lo $x_jog                                ;# nl
band [concat [cols $x4 $loop_source] [cols $x5 $loop_drain]] $y_up      ;# n4
band [concat [cols $x5 $loop_source] [cols $x6 $loop_drain]] $y_lo      ;# n5
band [cols $x6 $loop_source] $y_up $x6                                  ;# VSS
via via2 m2 m3 $x6 $y_up

# CHOKES
# Rchk1 (VG1) and Rchk2 (VG2), each one straight 60 um res_high_po segment
# standing left of the bus, 2 um apart. Their lower ends join the IREF column
# on one metal 1 bar; their upper ends rise to the ports on metal 3, one
# 1.2 um above the other so that the two routes do not cross.
set y_res 33.6
set x_res1 3.6
set x_res2 1.6
place sky130_fd_pr__res_high_po_0p35 Rchk1 $x_res1 $y_res 0 l 60 guard 0
place sky130_fd_pr__res_high_po_0p35 Rchk2 $x_res2 $y_res 0 l 60 guard 0
set pad_lo [expr {$y_res - 32.05}]
set pad_hi [expr {$y_res + 32.05}]
rect m1 [expr {$x_res2 - 0.25}] $pad_lo [expr {$x_g + 0.25}] [expr {$pad_lo + 0.5}]
foreach x [list $x_res1 $x_res2] {
    rect m1 [expr {$x - 0.25}] [expr {$pad_hi - 2.1}] [expr {$x + 0.25}] $pad_hi
}
set y_vg1 [expr {$pad_hi - 1.65}]
set y_vg2 [expr {$pad_hi - 0.45}]
foreach x [list $x_res1 $x_res2] y [list $y_vg1 $y_vg2] {
    via via1 m1 m2 $x $y 0.26 0.06
    via via2 m2 m3 $x $y
    rect m3 [expr {$x_l - 0.21}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# SWITCHES
# Mloop and Mpd stand above the chokes, with their gates on metal 3 straight
# up to the ports at the top edge. Each drain band reaches the IREF bus.
# Mloop's source band (nl) drops to the loop stack on metal 2, between Rchk1
# and the bus and then along the bottom edge, and Mpd's source band reaches
# the ring on the left. No path here carries more than IREF's 0.12 mA at
# ff_cold, within one via's 0.29 mA, so single cuts serve.
set switch_finger 5.0
set switch_fingers 8
set x_sw 2.75
set y_loop 72.0
set y_pd 80.0
set x_pd 3.25
set x_nl 4.6
set y_nl 1.0
set x_gate_loop 1.3
place sky130_fd_pr__nfet_01v8 Mloop $x_sw $y_loop 0 w $switch_finger l 0.15 nf $switch_fingers \
    topc 1 botc 1 min_allc 0 guard 0
place sky130_fd_pr__nfet_01v8 Mpd $x_pd $y_pd 0 w 4 l 0.15 nf 2 topc 1 botc 1 min_allc 0 guard 0

proc gate_bars {x y fingers finger} {
    set half [expr {$fingers * 0.24}]
    set edge [expr {$finger / 2.0}]
    set gx1 [expr {$x - $half + 0.075}]
    set gx2 [expr {$x + $half - 0.075}]
    foreach s {-1 1} {
        set yo [expr {$y + $s * ($edge + 0.11)}]
        set yi [expr {$y + $s * ($edge + 0.44)}]
        rect poly $gx1 [expr {min($yo, $yi)}] $gx2 [expr {max($yo, $yi)}]
        rect li $gx1 [expr {$y + $s * ($edge + 0.19)}] $gx2 [expr {$y + $s * ($edge + 0.36)}]
        rect m1 [expr {$gx1 + 0.02}] [expr {$y + $s * ($edge + 0.16)}] [expr {$gx2 - 0.02}] [expr {$y + $s * ($edge + 0.69)}]
    }
    return [expr {$y + $edge + 0.425}]
}
# Each drain climbs to metal 4 at x_tap and joins the bus on a tab. Metal 3
# on the bus itself would come within 1.2 um of a Cfil bottom plate (capm.2b)
# and 1.34 um of its MIM layer (capm.11).
set x_tap [expr {$x_bus - 1.3}]
proc to_bus {y} {
    via via2 m2 m3 $::x_tap $y
    via via3 m3 m4 $::x_tap $y
    rect m4 [expr {$::x_tap - 0.3}] [expr {$y - 0.3}] $::x_bus [expr {$y + 0.3}]
}

set y_gate_loop [gate_bars $x_sw $y_loop $switch_fingers $switch_finger]
lassign [columns $switch_fingers] sw_source sw_drain
set y_sw_nl [expr {$y_loop - 1.0}]
set y_sw_iref [expr {$y_loop + 1.0}]
band [cols $x_sw $sw_source] $y_sw_nl $x_nl
band [cols $x_sw $sw_drain] $y_sw_iref $x_tap
to_bus $y_sw_iref

set y_gate_pd [gate_bars $x_pd $y_pd 2 4]
lassign [columns 2] pd_source pd_drain
set y_pd_vss [expr {$y_pd - 1.0}]
set y_pd_iref [expr {$y_pd + 1.0}]
band [cols $x_pd $pd_source] $y_pd_vss 0.3
via via1 m1 m2 0.3 $y_pd_vss 0.26 0.06
box -0.085um [expr {$y_pd_vss - 0.5}]um 0.085um [expr {$y_pd_vss + 0.5}]um
sky130::mcon_draw vert
rect m1 -0.115 [expr {$y_pd_vss - 0.19}] 0.49 [expr {$y_pd_vss + 0.19}]
band [cols $x_pd $pd_drain] $y_pd_iref $x_tap
to_bus $y_pd_iref

# NL ROUTE
# The label keeps the net's name in the extraction, where the bench reads
# the switch's drop.
rect m2 [expr {$x_nl - 0.2}] [expr {$y_nl - 0.3}] [expr {$x_nl + 0.2}] [expr {$y_sw_nl + 0.35}]
rect m2 [expr {$x_nl - 0.2}] [expr {$y_nl - 0.3}] [expr {$x_jog + 0.2}] [expr {$y_nl + 0.3}]
rect m2 [expr {$x_jog - 0.2}] [expr {$y_nl - 0.3}] [expr {$x_jog + 0.2}] [expr {$y_lo + 0.35}]
box [expr {$x_nl - 0.2}]um 20um [expr {$x_nl + 0.2}]um 20.4um
label nl c m2

# gates up to the top edge
foreach x [list $x_gate_loop $x_pd] y [list $y_gate_loop $y_gate_pd] {
    via via1 m1 m2 $x $y 0.26 0.06
    via via2 m2 m3 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y_top + 0.21}]
}

# CFIL
# Four 25 um units, bottom plates (metal 3) joined on VSS, top plates
# (metal 4) on IREF through tabs from the bus on their left. Each unit stays
# under the 30 um that Magic's procedure draws.
for {set k 0} {$k < 4} {incr k} {
    set y [expr {$y_c0 + $k * $cap_pitch}]
    place sky130_fd_pr__cap_mim_m3_1 Cfil[expr {$k + 1}] $x_c $y 0 w 25 l 25
    rect m4 [expr {$x_c - 14.8}] [expr {$y - 5}] [expr {$x_c - 12.0}] [expr {$y + 5}]
    if {$k < 3} {
        rect m3 [expr {$x_c - 12.7}] [expr {$y + 12.6}] [expr {$x_c + 12.7}] [expr {$y + $cap_pitch - 12.6}]
    }
}

# IREF BUS
# Metal 4 from the IREF column up past every tab to the port at the top
# edge. The column reaches it through a stack whose metal 3 keeps 1.5 um
# from the MIM layer (capm.11 asks 1.34 um of unrelated metal 3).
rect m4 [expr {$x_bus - 0.5}] [expr {$y_b - 0.5}] [expr {$x_bus + 0.5}] [expr {$y_top + 0.21}]
via via1 m1 m2 $x_g $y_b 0.26 0.06
via via2 m2 m3 $x_g $y_b
via via3 m3 m4 $x_g $y_b

# EDGES
# The cell ends where the ring's implant does, 0.21 um beyond the centre
# lines of its contact rows. The ports reach these edges.
set e_l [expr {$x_l - 0.21}]
set e_r [expr {$x_r + 0.21}]
set e_t [expr {$y_top + 0.21}]

# VSS COLUMN
# Mr3's source band rises on metal 3 into the lowest bottom plate, runs out
# to the port at the right edge, and drops to the ring just inside it.
via via2 m2 m3 $x_vss $y_up
rect m3 [expr {$x_vss - 0.5}] [expr {$y_up - 0.7}] $e_r [expr {$y_up + 0.7}]
rect m3 [expr {$x_vss - 0.5}] [expr {$y_up - 0.7}] [expr {$x_vss + 0.5}] [expr {$y_c0 - 12.0}]
via via2 m2 m3 [expr {$x_r - 0.3}] $y_up
via via1 m1 m2 [expr {$x_r - 0.3}] $y_up 0.26 0.06
box [expr {$x_r - 0.085}]um [expr {$y_up - 0.5}]um [expr {$x_r + 0.085}]um [expr {$y_up + 0.5}]um
sky130::mcon_draw vert
rect m1 [expr {$x_r - 0.49}] [expr {$y_up - 0.19}] [expr {$x_r + 0.115}] [expr {$y_up + 0.19}]

# SUBSTRATE TAP RING ON VSS
box ${x_l}um 0um ${x_r}um ${y_top}um
sky130::subconn_guard_draw

# PORTS
# In the subcircuit's order, on metal 3 and 4 at the cell's edges for
# straight routes above the leaves: IREF, LOOP and PD at the top, VG1 and VG2
# at the left, VSS at the right.
pin IREF 1 m4 [expr {$x_bus - 0.5}] [expr {$e_t - 1.0}] [expr {$x_bus + 0.5}] $e_t
pin VG1 2 m3 $e_l [expr {$y_vg1 - 0.3}] [expr {$e_l + 1.0}] [expr {$y_vg1 + 0.3}]
pin VG2 3 m3 $e_l [expr {$y_vg2 - 0.3}] [expr {$e_l + 1.0}] [expr {$y_vg2 + 0.3}]
pin VSS 4 m3 [expr {$e_r - 1.0}] [expr {$y_up - 0.7}] $e_r [expr {$y_up + 0.7}]
pin LOOP 5 m3 [expr {$x_gate_loop - 0.3}] [expr {$e_t - 1.0}] [expr {$x_gate_loop + 0.3}] $e_t
pin PD 6 m3 [expr {$x_pd - 0.3}] [expr {$e_t - 1.0}] [expr {$x_pd + 0.3}] $e_t

# SAVE
# Magic's empty start-up cell is dropped, or writeall stops to ask for its name.
cellname delete (UNNAMED)
select top cell
writeall force
gds write rovfbb_mirror
quit -noprompt
