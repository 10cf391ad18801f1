# Start from an empty cell, since the build folder may hold the last run's.
file delete -force rovfbb_ladder.mag
load rovfbb_ladder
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

# Move a placed cell so that its centre is at (x, y).
proc centre {name x y} {
    select cell $name
    set unit [cif scale out]
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0 * $unit}]
    set dy [expr {$y - ($y1 + $y2) / 2.0 * $unit}]
    move e ${dx}um
    move n ${dy}um
    select clear
}

# Place a kit device with its centre at (x, y).
proc place {device name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    centre $name $x $y
}

proc hwire {layer y x1 x2 {w 0.4}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2}] [expr {max($x1, $x2)}] [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2)}] [expr {$x + $w / 2}] [expr {max($y1, $y2)}]
}

proc pin {name index layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# RESISTOR ARRAY
# 15 columns by 8 rows of equal units in one guard ring, drawn by one call
# and so in one orientation, with a dummy at both ends of every row. The
# string runs 13 units a row and folds at the row ends, from VSS at the top
# left (next to the switch tree) to VDD18 in the bottom row, whose seven
# spare units are dummies too. Pitches and pad rows are the generator's for
# a 5.73 um unit, with the guard ring's lower left contact at the origin.
set columns 15
set rows 8
set per_row 13
set pitch 6.21
set row_pitch 9.95
set ring_right 93.8
set ring_top 80.21
place sky130_fd_pr__res_high_po_5p73 RSTRING [expr {$ring_right / 2}] [expr {$ring_top / 2}] \
    l 5.265 nx $columns m $rows
set cell_right [expr {$ring_right + 0.265}]
set end_col [expr {$columns - 1}]

proc unit_x {col} { return [expr {3.43 + $col * $::pitch}] }
proc row_y {row} { return [expr {5.28 + $row * $::row_pitch}] }
proc pad_y {row side} { return [expr {[row_y $row] + ($side eq "top" ? 3.63 : -3.63)}] }

# Unit u of the string (1 is on VSS): its place, and the pad it leaves by.
# Within a row the string enters the odd units at the top pad.
proc unit_col {u} {
    set s [expr {($u - 1) / $::per_row}]
    set j [expr {($u - 1) % $::per_row + 1}]
    return [expr {$s % 2 ? $::per_row + 1 - $j : $j}]
}
proc unit_row {u} { return [expr {$::rows - 1 - ($u - 1) / $::per_row}] }
proc exit_side {u} { return [expr {(($u - 1) % $::per_row) % 2 ? "top" : "bot"}] }

# Node k sits between units k and k + 1, node 0 between unit 1 and the
# dummy beside it.
proc node_x {k} {
    set left [expr {$k ? [unit_col $k] : 0}]
    return [expr {([unit_x $left] + [unit_x [unit_col [expr {$k + 1}]]]) / 2}]
}
proc node_y {k} { return [expr {$k ? [pad_y [unit_row $k] [exit_side $k]] : [pad_y [unit_row 1] top]}] }

# Straps and the jumpers between rows
set n_units 97
for {set k 1} {$k < $n_units} {incr k} {
    set col [unit_col $k]
    set row [unit_row $k]
    if {$k % $per_row} {
        set y [node_y $k]
        hwire metal1 $y [unit_x $col] [unit_x [unit_col [expr {$k + 1}]]] 1.84
    } else {
        rect metal1 [expr {[unit_x $col] - 1.0}] [expr {[pad_y [expr {$row - 1}] top] - 0.92}] \
            [expr {[unit_x $col] + 1.0}] [expr {[pad_y $row bot] + 0.92}]
    }
}

# Node 0 is the string's VSS end: unit 1's top pad joins the dummy beside it.
hwire metal1 [node_y 0] [unit_x 0] [unit_x 1] 1.84

# Guard ring: a metal1 frame over its contacts all round, so that the
# dummies, the substrate taps and VSS meet on metal and not on local
# interconnect.
rect metal1 -0.2 -0.2 0.3 [expr {$ring_top + 0.21}]
rect metal1 [expr {$ring_right - 0.3}] -0.2 [expr {$ring_right + 0.2}] [expr {$ring_top + 0.21}]
rect metal1 -0.2 -0.2 [expr {$ring_right + 0.2}] 0.3
rect metal1 -0.2 [expr {$ring_top - 0.21}] [expr {$ring_right + 0.2}] [expr {$ring_top + 0.21}]
foreach x [list 0 $ring_right] {
    rect viali [expr {$x - 0.085}] 1.0 [expr {$x + 0.085}] [expr {$ring_top - 1.0}]
}
foreach y [list 0 $ring_top] {
    rect viali 1.0 [expr {$y - 0.085}] [expr {$ring_right - 1.0}] [expr {$y + 0.085}]
}

# Dummies: every pad on VSS. The end dummies reach the frame, and the spare
# units of the bottom row join the dummy in column 0.
for {set row 0} {$row < $rows} {incr row} {
    foreach side {top bot} {
        set y [pad_y $row $side]
        rect metal1 -0.2 [expr {$y - 0.92}] [unit_x 0] [expr {$y + 0.92}]
        rect metal1 [unit_x $end_col] [expr {$y - 0.92}] [expr {$ring_right + 0.2}] [expr {$y + 0.92}]
    }
}
set last_col [unit_col $n_units]
foreach side {top bot} {
    set y [pad_y 0 $side]
    rect metal1 [unit_x 0] [expr {$y - 0.92}] [expr {[unit_x [expr {$last_col - 1}]] + 2.845}] [expr {$y + 0.92}]
}

# TAP BUS
# Eight metal3 tracks over the top row, one per code, run from each tap to
# its switch. The tap vias sit along their straps clear of the switch drops,
# and node 20 rises straight into MT0_7.
set taps {0 1 2 3 4 6 9 20}
set tap_via_x {2 17.3 6 45.0 20 43.0}
proc tap_track {c} { return [expr {72.0 + $c}] }
for {set c 0} {$c < 8} {incr c} {
    set k [lindex $taps $c]
    set x [expr {[dict exists $tap_via_x $k] ? [dict get $tap_via_x $k] : [node_x $k]}]
    set y [node_y $k]
    via via1 metal1 metal2 $x $y 0.26 0.04
    vwire metal2 $x $y [tap_track $c]
    via via2 metal2 metal3 $x [tap_track $c]
    dict set tap_x $c $x
}

# SWITCH TREE
# Fourteen pass devices in one row above the array, in tree order, so that
# each middle node stays local. Outer diffusions (joined by metal2) go up,
# the middle one goes down, and the gate comes out of the top contact.
set tree_y 84.2
set tree_x0 4.5
set tree_pitch 3.5
set track_m1 81.0
set track_up {}
foreach net {m0 tree B0N B0 B1N B1 B2N B2} offset {5 6 7 8 9 10 11 12} {
    dict set track_up $net [expr {$tree_y + $offset}]
}
set cell_top [expr {[dict get $track_up B2] + 0.3}]

# One pass device with its contacts brought to metal2: the outer
# diffusions at (x - 0.48, y + 1.5), the middle one at (x, y - 1.5) and the
# gate at (x + 0.24, y + 3.3).
proc pass_switch {name x y} {
    place sky130_fd_pr__nfet_01v8 $name $x $y w 4 l 0.15 nf 2

    # The generator alternates the gate contacts of the two fingers at
    # L 0.15, so a poly bar above the diffusion joins the fingers.
    rect poly [expr {$x - 0.315}] [expr {$y + 2.09}] [expr {$x + 0.2}] [expr {$y + 2.26}]

    # guard ring down to the frame
    rect viali [expr {$x + 0.68}] [expr {$y - 2.87}] [expr {$x + 1.08}] [expr {$y - 2.7}]
    rect metal1 [expr {$x + 0.62}] [expr {$::ring_top - 0.21}] [expr {$x + 1.12}] [expr {$y - 2.66}]

    # outer diffusions
    foreach side {-0.48 0.48} {
        rect metal1 [expr {$x + $side - 0.15}] [expr {$y + 1.3}] [expr {$x + $side + 0.15}] [expr {$y + 1.7}]
        via via1 metal1 metal2 [expr {$x + $side}] [expr {$y + 1.5}] 0.26 0.04
    }
    hwire metal2 [expr {$y + 1.5}] [expr {$x - 0.6}] [expr {$x + 0.6}] 0.3

    # middle diffusion
    rect metal1 [expr {$x - 0.15}] [expr {$y - 1.7}] [expr {$x + 0.15}] [expr {$y - 1.3}]
    via via1 metal1 metal2 $x [expr {$y - 1.5}] 0.26 0.04

    # gate, and the unused bottom contact widened to the minimum metal1 area
    rect metal1 [expr {$x - 0.45}] [expr {$y - 2.39}] [expr {$x - 0.03}] [expr {$y - 2.16}]
    rect metal1 [expr {$x + 0.095}] [expr {$y + 2.16}] [expr {$x + 0.385}] [expr {$y + 3.5}]
    via via1 metal1 metal2 [expr {$x + 0.24}] [expr {$y + 3.3}] 0.26 0.04
}

# A metal2 riser from (x, y1) to (x, y2) that lands on metal3 at y2.
proc riser {x y1 y2} {
    vwire metal2 $x $y1 $y2
    via via2 metal2 metal3 $x $y2
}

set tree {
    MT0_0 m0 tap0 B0N   MT0_1 m0 tap1 B0   MT1_0 m0 m1 B1N
    MT0_2 m0 tap2 B0N   MT0_3 m0 tap3 B0   MT1_1 m0 m1 B1   MT2_0 tree m1 B2N
    MT0_4 m0 tap4 B0N   MT0_5 m0 tap5 B0   MT1_2 m0 m1 B1N
    MT0_6 m0 tap6 B0N   MT0_7 m0 tap7 B0   MT1_3 m0 m1 B1   MT2_1 tree m1 B2
}
set i 0
foreach {name outer middle gate} $tree {
    set x [expr {$tree_x0 + $i * $tree_pitch}]
    set y $tree_y
    pass_switch $name $x $y
    riser [expr {$x - 0.48}] [expr {$y + 1.5}] [dict get $track_up $outer]
    if {[string match tap* $middle]} {
        set bottom [tap_track [string index $middle 3]]
    } else {
        set bottom $track_m1
    }
    riser $x [expr {$y - 1.5}] $bottom
    riser [expr {$x + 0.24}] [expr {$y + 3.3}] [dict get $track_up $gate]
    dict set ends $name [list $x $outer $middle $gate]
    incr i
}

# Tap tracks: from each tap to its level 0 switch.
for {set c 0} {$c < 8} {incr c} {
    set x [lindex [dict get $ends MT0_$c] 0]
    hwire metal3 [tap_track $c] [dict get $tap_x $c] $x
}

# Middle nodes: m0_j joins MT0_2j, MT0_2j+1 and MT1_j, m1_k joins MT1_2k,
# MT1_2k+1 and MT2_k. Each group is one local piece of its shared track.
foreach {first last} {MT0_0 MT1_0 MT0_2 MT1_1 MT0_4 MT1_2 MT0_6 MT1_3} {
    hwire metal3 [dict get $track_up m0] \
        [expr {[lindex [dict get $ends $first] 0] - 0.48}] [expr {[lindex [dict get $ends $last] 0] - 0.48}]
}
foreach {first last} {MT1_0 MT2_0 MT1_2 MT2_1} {
    hwire metal3 $track_m1 [lindex [dict get $ends $first] 0] [lindex [dict get $ends $last] 0]
}

# LOWER TRACKS
# Metal3 between the tree row and the upper tracks carries the mode nets
# east: the tree's output to MOUT, VB from the strip to MOUT and MDOWN, and
# LOOP and PD from their top-edge ports to the inverter and the switches.
set track_low {tree 82.0 VB 85.7 PD 86.7 LOOP 87.7}
set tree_drop 52.5

# INVERTERS
# One column per input after the tree: nfet below, pfet above, gates joined
# by metal1 in between, output on metal1 beside it. The input leaves on
# metal2 at (x, inv_yn + 1.5), the output at (x + 0.7, inv_yn + 2.5).
set inv_x0 55.5
set inv_pitch 4.0
set inv_yn 82.5
set inv_yp 86.5
set vdd_rail [expr {$inv_yp + 2.2}]
set vdd_x [unit_x $end_col]

proc inverter {bit x} {
    set yn $::inv_yn
    set yp $::inv_yp
    place sky130_fd_pr__nfet_01v8 MIN_$bit $x $yn w 0.42 l 0.15 nf 1
    place sky130_fd_pr__pfet_01v8 MIP_$bit $x $yp w 0.84 l 0.15 nf 1

    # sources to the guard rings, the nfet ring down to the array's ring,
    # the pfet ring up to the VDD18 rail
    rect metal1 [expr {$x - 0.95}] [expr {$yn - 0.2}] [expr {$x - 0.105}] [expr {$yn + 0.2}]
    rect viali [expr {$x - 0.875}] [expr {$yn - 0.15}] [expr {$x - 0.705}] [expr {$yn + 0.15}]
    rect metal1 [expr {$x - 0.95}] [expr {$yp - 0.3}] [expr {$x - 0.105}] [expr {$yp + 0.3}]
    rect viali [expr {$x - 0.875}] [expr {$yp - 0.2}] [expr {$x - 0.705}] [expr {$yp + 0.2}]
    rect viali [expr {$x - 0.4}] [expr {$yn - 1.08}] [expr {$x + 0.4}] [expr {$yn - 0.91}]
    rect metal1 [expr {$x - 0.45}] [expr {$::ring_top - 0.21}] [expr {$x + 0.45}] [expr {$yn - 0.88}]
    rect viali [expr {$x - 0.4}] [expr {$yp + 1.165}] [expr {$x + 0.4}] [expr {$yp + 1.335}]
    rect metal1 [expr {$x - 0.45}] [expr {$yp + 1.135}] [expr {$x + 0.45}] $::vdd_rail

    # input, and the unused gate contacts widened to the minimum metal1 area
    rect metal1 [expr {$x - 0.25}] [expr {$yn - 0.6}] [expr {$x + 0.25}] [expr {$yn - 0.37}]
    rect metal1 [expr {$x - 0.25}] [expr {$yp + 0.625}] [expr {$x + 0.25}] [expr {$yp + 0.855}]
    rect metal1 [expr {$x - 0.145}] [expr {$yn + 0.37}] [expr {$x + 0.145}] [expr {$yp - 0.625}]
    via via1 metal1 metal2 $x [expr {$yn + 1.5}] 0.26 0.04

    # output
    set xo [expr {$x + 0.7}]
    rect metal1 [expr {$x + 0.105}] [expr {$yn - 0.21}] [expr {$xo + 0.13}] [expr {$yn + 0.21}]
    rect metal1 [expr {$x + 0.105}] [expr {$yp - 0.42}] [expr {$xo + 0.13}] [expr {$yp + 0.42}]
    vwire metal1 $xo [expr {$yn - 0.21}] [expr {$yp + 0.42}] 0.26
    via via1 metal1 metal2 $xo [expr {$yn + 2.5}] 0.26 0.04
}

foreach bit {B0 B1 B2} k {0 1 2} {
    set x [expr {$inv_x0 + $k * $inv_pitch}]
    inverter $bit $x
    riser $x [expr {$inv_yn + 1.5}] [dict get $track_up $bit]
    riser [expr {$x + 0.7}] [expr {$inv_yn + 2.5}] [dict get $track_up ${bit}N]
}

# LOOP's inverter stays under the rail: its input comes from the LOOP track
# and its output runs on metal2 to MOUT's gate contact.
set loop_x [expr {$inv_x0 + 3 * $inv_pitch}]
inverter LOOP $loop_x
riser $loop_x [expr {$inv_yn + 1.5}] [dict get $track_low LOOP]

# Gate tracks: from the first switch on each bit to its inverter, and on
# to the right edge for the bit's port.
foreach bit {B0 B1 B2} k {0 1 2} {
    set x [expr {$inv_x0 + $k * $inv_pitch}]
    foreach net [list $bit ${bit}N] xend [list $cell_right [expr {$x + 0.7}]] {
        set xs $xend
        dict for {name end} $ends {
            if {[lindex $end 3] eq $net} { set xs [expr {min($xs, [lindex $end 0] + 0.24)}] }
        }
        hwire metal3 [dict get $track_up $net] $xs $xend
    }
}

# OUTPUT SWITCH AND STANDBY PULL-DOWN
# MOUT is a pass device beside LOOP's inverter: outer diffusions on VB,
# the middle one on the tree's output, gate on LOOPN. MDOWN is drawn as an
# inverter's nfet, source to its ring, drain on VB and gate on PD.
set out_x [expr {$loop_x + 4.0}]
pass_switch MOUT $out_x $tree_y
via via2 metal2 metal3 [expr {$out_x - 0.48}] [dict get $track_low VB]
riser $out_x [expr {$tree_y - 1.5}] [dict get $track_low tree]
set loopn_y [expr {$tree_y + 3.3}]
vwire metal2 [expr {$loop_x + 0.7}] [expr {$inv_yn + 2.5}] $loopn_y
hwire metal2 $loopn_y [expr {$loop_x + 0.7}] [expr {$out_x + 0.24}] 0.3

set down_x [expr {$out_x + 3.5}]
place sky130_fd_pr__nfet_01v8 MDOWN $down_x $inv_yn w 0.42 l 0.15 nf 1

# source to the ring, ring down to the frame
rect metal1 [expr {$down_x - 0.95}] [expr {$inv_yn - 0.2}] [expr {$down_x - 0.105}] [expr {$inv_yn + 0.2}]
rect viali [expr {$down_x - 0.875}] [expr {$inv_yn - 0.15}] [expr {$down_x - 0.705}] [expr {$inv_yn + 0.15}]
rect viali [expr {$down_x - 0.4}] [expr {$inv_yn - 1.08}] [expr {$down_x + 0.4}] [expr {$inv_yn - 0.91}]
rect metal1 [expr {$down_x - 0.45}] [expr {$ring_top - 0.21}] [expr {$down_x + 0.45}] [expr {$inv_yn - 0.88}]

# gate to PD
rect metal1 [expr {$down_x - 0.25}] [expr {$inv_yn - 0.6}] [expr {$down_x + 0.25}] [expr {$inv_yn - 0.37}]
rect metal1 [expr {$down_x - 0.145}] [expr {$inv_yn + 0.37}] [expr {$down_x + 0.145}] [expr {$inv_yn + 1.67}]
via via1 metal1 metal2 $down_x [expr {$inv_yn + 1.5}] 0.26 0.04
riser $down_x [expr {$inv_yn + 1.5}] [dict get $track_low PD]

# drain to VB
set xo [expr {$down_x + 0.7}]
rect metal1 [expr {$down_x + 0.105}] [expr {$inv_yn - 0.21}] [expr {$xo + 0.13}] [expr {$inv_yn + 0.21}]
vwire metal1 $xo [expr {$inv_yn - 0.21}] [expr {$inv_yn + 2.67}] 0.26
via via1 metal1 metal2 $xo [expr {$inv_yn + 2.5}] 0.26 0.04
riser $xo [expr {$inv_yn + 2.5}] [dict get $track_low VB]

# The tree's output drops from its upper track to the lower one beside MT2_1.
hwire metal3 [dict get $track_up tree] \
    [expr {[lindex [dict get $ends MT2_0] 0] - 0.48}] $tree_drop
via via2 metal2 metal3 $tree_drop [dict get $track_up tree]
riser $tree_drop [dict get $track_up tree] [dict get $track_low tree]
hwire metal3 [dict get $track_low tree] $tree_drop $out_x

# STRING SWITCHES
# MTOP_LOOP and MTOP_PD stand side by side over the rail, east of the
# inverters' risers, with their bottom guard rows on the rail and the two
# rings overlapped into one shared column. Origins are the lower left ring
# contacts. Diffusion k sits 0.57 + 0.48 k um from the origin; odd fingers
# have their gate contact at the bottom and even ones at the top.
set top_w 5.5
set top_nf 26
set top_width [expr {$top_nf * 0.48 + 1.67}]
set top_height [expr {$top_w + 2.19}]
set top_y0 [expr {$vdd_rail + 0.1}]
set top_x0 65.665
set top_origin [dict create MTOP_LOOP $top_x0 MTOP_PD [expr {$top_x0 + $top_width - 0.53}]]
set bar_low [expr {$top_y0 + 1.6}]
set bar_high [expr {$top_y0 + 5.6}]
proc strip_x {name k} { return [expr {[dict get $::top_origin $name] + 0.57 + 0.48 * $k}] }

dict for {name x0} $top_origin {
    place sky130_fd_pr__pfet_01v8 $name [expr {$x0 - 0.265 + $top_width / 2}] \
        [expr {$top_y0 - 0.265 + $top_height / 2}] w $top_w l 0.18 nf $top_nf

    # The gate contacts alternate, so a poly bar over the top joins every
    # finger. Metal1 bars join the contacts on each side, the bottom one for
    # the riser and the top one for the minimum metal1 area.
    set xg1 [expr {$x0 + 0.81}]
    set xg2 [expr {$x0 + 0.81 + 0.48 * ($top_nf - 1)}]
    rect poly [expr {$xg1 - 0.165}] [expr {$top_y0 + $top_w + 0.93}] [expr {$xg2 + 0.165}] [expr {$top_y0 + $top_w + 1.13}]
    rect metal1 [expr {$xg1 - 0.145}] [expr {$top_y0 + 0.395}] [expr {$xg2 - 0.335}] [expr {$top_y0 + 0.625}]
    rect metal1 [expr {$xg1 + 0.335}] [expr {$top_y0 + $top_w + 1.035}] [expr {$xg2 + 0.145}] [expr {$top_y0 + $top_w + 1.265}]

    # bottom guard row onto the rail, which widens under it
    rect viali [expr {$x0 + 1.0}] [expr {$top_y0 - 0.085}] [expr {$x0 + $top_width - 1.53}] [expr {$top_y0 + 0.085}]
    rect metal1 [expr {$x0 - 0.2}] [expr {$vdd_rail - 0.2}] [expr {$x0 + $top_width - 0.33}] [expr {$top_y0 + 0.15}]

    # even diffusions to the lower bar on the left device and to the upper
    # bar on the right one, odd diffusions to the other bar
    for {set k 0} {$k <= $top_nf} {incr k} {
        set even [expr {$k % 2 == 0}]
        set low [expr {$name eq "MTOP_LOOP" ? $even : !$even}]
        via via1 metal1 metal2 [strip_x $name $k] [expr {$low ? $bar_low : $bar_high}] 0.26 0.04
    }
}

# VDD18 rail. One n-well under it joins the inverters' wells to the
# switches' well, since they stand closer than the n-well spacing.
rect metal1 [expr {$inv_x0 - 0.45}] [expr {$vdd_rail - 0.2}] [expr {[dict get $top_origin MTOP_PD] + $top_width - 0.53}] [expr {$vdd_rail + 0.2}]
rect nwell [expr {$inv_x0 - 1.055}] [expr {$inv_yp + 1.2}] [expr {[dict get $top_origin MTOP_PD] + $top_width - 0.265}] [expr {$top_y0 - 0.2}]

# VDD18, feed and the string top
hwire metal2 $bar_low [strip_x MTOP_LOOP 0] [strip_x MTOP_LOOP $top_nf] 0.8
hwire metal2 $bar_low [strip_x MTOP_PD 1] [strip_x MTOP_PD [expr {$top_nf - 1}]] 0.8
hwire metal2 $bar_high [strip_x MTOP_LOOP 1] [strip_x MTOP_PD $top_nf] 0.8

# Gates: a metal2 riser from a bottom gate contact down to the gate's track.
foreach {name net k} {MTOP_LOOP LOOP 23 MTOP_PD PD 11} {
    set x [expr {[dict get $top_origin $name] + 0.81 + 0.48 * ($k - 1)}]
    via via1 metal1 metal2 $x [expr {$top_y0 + 0.51}] 0.26 0.04
    riser $x [expr {$top_y0 + 0.51}] [dict get $track_low $net]
    dict set gate_riser $net $x
}

# VDD18: the port's metal3 track runs west under the switches and drops to
# the rail and to MTOP_LOOP's sources. The string's 62 uA at ff_cold
# (ladder_alone, extracted) needs one cut of each kind.
set vdd_drop [strip_x MTOP_LOOP 14]
set vdd_port_x [expr {$cell_right - 1.2}]
hwire metal3 $vdd_rail $vdd_drop $cell_right 0.6
foreach x [list $vdd_drop $vdd_port_x] {
    via via1 metal1 metal2 $x $vdd_rail 0.26 0.04
    via via2 metal2 metal3 $x $vdd_rail
}
vwire metal2 $vdd_drop $vdd_rail $bar_low

# String top: from MTOP_PD's drains down over the right dummies to the
# string's top pad in the bottom row.
set string_y [node_y $n_units]
via via1 metal1 metal2 [unit_x $last_col] $string_y 0.26 0.04
hwire metal2 $string_y [unit_x $last_col] $vdd_x 1.0
vwire metal2 $vdd_x $string_y $bar_low 1.0

# LOOP AND PD
# Both ports stand on the top edge west of the VB strip and drop on metal2
# between tree devices to their lower tracks.
set loop_port [expr {[lindex [dict get $ends MT0_6] 0] + 1.75}]
set pd_port [expr {[lindex [dict get $ends MT0_7] 0] + 1.75}]
set port_y [dict get $track_up B2]
foreach net {LOOP PD} x [list $loop_port $pd_port] {
    via via2 metal2 metal3 $x $port_y
    riser $x $port_y [dict get $track_low $net]
    hwire metal3 [dict get $track_low $net] $x [dict get $gate_riser $net]
}

# VB DECOUPLING
# Four 25 um units over the middle rows, in two columns of two. The left
# column is mirrored so that both bottom plate contacts face out and the
# top plates face each other across a metal4 filler that carries VB up to
# the top edge. Bottom plates (metal3) on VSS. The columns sit 27.4 um
# apart for the 0.84 um MIM spacing; from a column's centre its metal3
# ends 13.43 um out and its top plate 13.035 um on the inner side.
set cap_y 40.0
set cap_left 33.2
set cap_right 60.6
place sky130_fd_pr__cap_mim_m3_1 CB12 $cap_left $cap_y w 25 l 25 nx 1 ny 2
select cell CB12
sideways
centre CB12 $cap_left $cap_y
place sky130_fd_pr__cap_mim_m3_1 CB34 $cap_right $cap_y w 25 l 25 nx 1 ny 2
rect metal3 [expr {$cap_left + 13.43}] [expr {$cap_y - 26.0}] [expr {$cap_right - 13.43}] [expr {$cap_y + 26.0}]
set vb_x [expr {($cap_left + $cap_right) / 2}]
rect metal4 [expr {$cap_left + 13.035}] [expr {$cap_y - 25.6}] [expr {$cap_right - 13.035}] $cell_top
via via3 metal3 metal4 $vb_x [dict get $track_low VB]
hwire metal3 [dict get $track_low VB] $vb_x [expr {$down_x + 0.7}]

# VSS: a metal3 strap over the left dummies from the string's VSS end down
# to the plates, which carries the port. The string's 50 uA leaves by it,
# and the plates reach the frame on both sides.
set vss_top [pad_y [unit_row 1] top]
set vss_bar [pad_y 5 top]
set vss_right [pad_y 2 top]
rect metal3 -0.265 [expr {$vss_bar - 1.0}] 2.6 [expr {$vss_top + 0.92}]
rect metal3 2.6 [expr {$vss_bar - 1.0}] [expr {$cap_left - 13.0}] [expr {$vss_bar + 1.0}]
rect metal3 [expr {$cap_right + 13.0}] [expr {$vss_right - 1.0}] [expr {$ring_right + 0.2}] [expr {$vss_right + 1.0}]
foreach {x y} [list 1.5 $vss_top 1.5 $vss_bar [expr {$ring_right - 0.2}] $vss_right] {
    via via1 metal1 metal2 $x $y 0.26 0.04
    via via2 metal2 metal3 $x $y
}

# PORTS
# VDD18 and the bits on the right edge, VSS on the left edge beside the
# string's VSS end, VB on the top edge on metal4, LOOP and PD on the top
# edge on metal3.
set edge [expr {$cell_right - 0.4}]
pin VDD18 1 metal3 $edge [expr {$vdd_rail - 0.3}] $cell_right [expr {$vdd_rail + 0.3}]
pin VSS 2 metal3 -0.265 [expr {$vss_top - 0.92}] 0.135 [expr {$vss_top + 0.92}]
foreach bit {B2 B1 B0} index {3 4 5} {
    set y [dict get $track_up $bit]
    pin $bit $index metal3 $edge [expr {$y - 0.2}] $cell_right [expr {$y + 0.2}]
}
pin VB 6 metal4 [expr {$cap_left + 13.035}] [expr {$cell_top - 0.4}] [expr {$cap_right - 13.035}] $cell_top
foreach net {LOOP PD} index {7 8} x [list $loop_port $pd_port] {
    pin $net $index metal3 [expr {$x - 0.3}] [expr {$cell_top - 0.4}] [expr {$x + 0.3}] $cell_top
}

cellname delete (UNNAMED)
select top cell
writeall force
gds write rovfbb_ladder
quit -noprompt
