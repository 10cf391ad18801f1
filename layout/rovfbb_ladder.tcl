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

# Place a kit device with its centre at (x, y).
proc place {device name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set unit [cif scale out]
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0 * $unit}]
    set dy [expr {$y - ($y1 + $y2) / 2.0 * $unit}]
    move e ${dx}um
    move n ${dy}um
    select clear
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

# RESISTOR STRING
# One array of 99 equal units in one guard ring: unit 0 and unit 98 are
# dummies, units 1 to 97 form the string. The pitch, the pad rows and the
# guard ring rows below are the generator's for a 5.73 um wide unit, with
# the array's lower left corner at the origin.
set pitch 6.21
set row_x0 3.43         ;# centre of unit 0
set row_cy 5.28
set ring_bottom 0.0     ;# centres of the guard ring's contact rows
set ring_top 10.56
place sky130_fd_pr__res_high_po_5p73 RSTRING [expr {$row_x0 + 49 * $pitch}] $row_cy \
    l 5.265 nx 99

proc unit_x {i} { return [expr {$::row_x0 + $i * $::pitch}] }
set pad_top {7.99 9.83}
set pad_bot {0.73 2.57}

# Serpentine straps: node k sits between units k and k+1, on the top pads
# for odd k and on the bottom pads for even k.
proc node_y {k} {
    if {$k % 2} { return [expr {([lindex $::pad_top 0] + [lindex $::pad_top 1]) / 2}] }
    return [expr {([lindex $::pad_bot 0] + [lindex $::pad_bot 1]) / 2}]
}
for {set k 0} {$k < 97} {incr k} {
    set pads [expr {$k % 2 ? $pad_top : $pad_bot}]
    rect metal1 [unit_x $k] [lindex $pads 0] [unit_x [expr {$k + 1}]] [lindex $pads 1]
}

# Dummies: both pads on VSS, tied to the guard ring below.
foreach i {0 98} {
    set x [unit_x $i]
    rect metal1 [expr {$x - 1}] -0.2 [expr {$x + 1}] [lindex $pad_top 1]
    rect viali [expr {$x - 0.8}] [expr {$ring_bottom - 0.085}] [expr {$x + 0.8}] [expr {$ring_bottom + 0.085}]
}

# TAP BUS
# Eight metal3 tracks above the row, one per code, run from the tap to its
# switch. Track 0 starts on the VSS node between unit 0 and unit 1.
set taps {0 1 2 3 4 6 9 20}
proc tap_track {c} { return [expr {12.0 + $c}] }
proc node_x {k} { return [expr {[unit_x $k] + $::pitch / 2}] }
for {set c 0} {$c < 8} {incr c} {
    set k [lindex $taps $c]
    set x [node_x $k]
    set y [node_y $k]
    via via1 metal1 metal2 $x $y 0.26 0.04
    vwire metal2 $x $y [tap_track $c]
    via via2 metal2 metal3 $x [tap_track $c]
}

# SWITCH TREE
# Fourteen pass devices in one row, in tree order, so that each middle node
# stays local. Outer diffusions (joined by metal2) go up, the middle one
# goes down, and the gate comes out of the top contact.
set tree_y 25.0
set tree_x0 140.0
set tree_pitch 3.5
set track_m1 20.0
set track_up {m0 31.0 VB 32.0 B0N 33.0 B0 34.0 B1N 35.0 B1 36.0 B2N 37.0 B2 38.0}
set tree {
    MT0_0 m0 tap0 B0N   MT0_1 m0 tap1 B0   MT1_0 m0 m1 B1N
    MT0_2 m0 tap2 B0N   MT0_3 m0 tap3 B0   MT1_1 m0 m1 B1   MT2_0 VB m1 B2N
    MT0_4 m0 tap4 B0N   MT0_5 m0 tap5 B0   MT1_2 m0 m1 B1N
    MT0_6 m0 tap6 B0N   MT0_7 m0 tap7 B0   MT1_3 m0 m1 B1   MT2_1 VB m1 B2
}
set i 0
foreach {name outer middle gate} $tree {
    set x [expr {$tree_x0 + $i * $tree_pitch}]
    set y $tree_y
    place sky130_fd_pr__nfet_01v8 $name $x $y w 4 l 0.15 nf 2

    # The generator alternates the gate contacts of the two fingers at
    # L 0.15, so a poly bar above the diffusion joins the fingers.
    rect poly [expr {$x - 0.315}] [expr {$y + 2.09}] [expr {$x + 0.2}] [expr {$y + 2.26}]

    # outer diffusions
    foreach side {-0.48 0.48} {
        rect metal1 [expr {$x + $side - 0.15}] [expr {$y + 1.3}] [expr {$x + $side + 0.15}] [expr {$y + 1.7}]
        via via1 metal1 metal2 [expr {$x + $side}] [expr {$y + 1.5}] 0.26 0.04
    }
    hwire metal2 [expr {$y + 1.5}] [expr {$x - 0.6}] [expr {$x + 0.6}] 0.3
    set top [dict get $track_up $outer]
    vwire metal2 [expr {$x - 0.48}] [expr {$y + 1.5}] $top
    via via2 metal2 metal3 [expr {$x - 0.48}] $top

    # middle diffusion
    rect metal1 [expr {$x - 0.15}] [expr {$y - 1.7}] [expr {$x + 0.15}] [expr {$y - 1.3}]
    via via1 metal1 metal2 $x [expr {$y - 1.5}] 0.26 0.04
    if {[string match tap* $middle]} {
        set bottom [tap_track [string index $middle 3]]
    } else {
        set bottom $track_m1
    }
    vwire metal2 $x [expr {$y - 1.5}] $bottom
    via via2 metal2 metal3 $x $bottom

    # gate, and the unused bottom contact widened to the minimum metal1 area
    rect metal1 [expr {$x - 0.45}] [expr {$y - 2.39}] [expr {$x - 0.03}] [expr {$y - 2.16}]
    rect metal1 [expr {$x + 0.095}] [expr {$y + 2.16}] [expr {$x + 0.385}] [expr {$y + 3.5}]
    via via1 metal1 metal2 [expr {$x + 0.24}] [expr {$y + 3.3}] 0.26 0.04
    set top [dict get $track_up $gate]
    vwire metal2 [expr {$x + 0.24}] [expr {$y + 3.3}] $top
    via via2 metal2 metal3 [expr {$x + 0.24}] $top

    dict set ends $name [list $x $outer $middle $gate]
    incr i
}

# Tap tracks: from each tap to its level 0 switch.
for {set c 0} {$c < 8} {incr c} {
    set x [lindex [dict get $ends MT0_$c] 0]
    hwire metal3 [tap_track $c] [node_x [lindex $taps $c]] $x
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

# INVERTERS
# One column per bit: nfet below, pfet above, gates joined by metal1 in
# between, output on metal1 beside it.
set inv_x0 195.0
set inv_pitch 4.0
set inv_yn 22.0
set inv_yp 26.0
set vss_rail 19.6
set vdd_rail 28.2
set vdd_x 207.5
foreach bit {B0 B1 B2} k {0 1 2} {
    set x [expr {$inv_x0 + $k * $inv_pitch}]
    place sky130_fd_pr__nfet_01v8 MIN_$bit $x $inv_yn w 0.42 l 0.15 nf 1
    place sky130_fd_pr__pfet_01v8 MIP_$bit $x $inv_yp w 0.84 l 0.15 nf 1

    # sources to the guard rings, rings to the rails
    rect metal1 [expr {$x - 0.95}] [expr {$inv_yn - 0.2}] [expr {$x - 0.105}] [expr {$inv_yn + 0.2}]
    rect viali [expr {$x - 0.875}] [expr {$inv_yn - 0.15}] [expr {$x - 0.705}] [expr {$inv_yn + 0.15}]
    rect metal1 [expr {$x - 0.95}] [expr {$inv_yp - 0.3}] [expr {$x - 0.105}] [expr {$inv_yp + 0.3}]
    rect viali [expr {$x - 0.875}] [expr {$inv_yp - 0.2}] [expr {$x - 0.705}] [expr {$inv_yp + 0.2}]
    rect viali [expr {$x - 0.4}] [expr {$inv_yn - 1.08}] [expr {$x + 0.4}] [expr {$inv_yn - 0.91}]
    rect metal1 [expr {$x - 0.45}] $vss_rail [expr {$x + 0.45}] [expr {$inv_yn - 0.88}]
    rect viali [expr {$x - 0.4}] [expr {$inv_yp + 1.165}] [expr {$x + 0.4}] [expr {$inv_yp + 1.335}]
    rect metal1 [expr {$x - 0.45}] [expr {$inv_yp + 1.135}] [expr {$x + 0.45}] $vdd_rail

    # input, and the unused gate contacts widened to the minimum metal1 area
    rect metal1 [expr {$x - 0.25}] [expr {$inv_yn - 0.6}] [expr {$x + 0.25}] [expr {$inv_yn - 0.37}]
    rect metal1 [expr {$x - 0.25}] [expr {$inv_yp + 0.625}] [expr {$x + 0.25}] [expr {$inv_yp + 0.855}]
    rect metal1 [expr {$x - 0.145}] [expr {$inv_yn + 0.37}] [expr {$x + 0.145}] [expr {$inv_yp - 0.625}]
    via via1 metal1 metal2 $x [expr {$inv_yn + 1.5}] 0.26 0.04
    vwire metal2 $x [expr {$inv_yn + 1.5}] [dict get $track_up $bit]
    via via2 metal2 metal3 $x [dict get $track_up $bit]

    # output
    set xo [expr {$x + 0.7}]
    rect metal1 [expr {$x + 0.105}] [expr {$inv_yn - 0.21}] [expr {$xo + 0.13}] [expr {$inv_yn + 0.21}]
    rect metal1 [expr {$x + 0.105}] [expr {$inv_yp - 0.42}] [expr {$xo + 0.13}] [expr {$inv_yp + 0.42}]
    vwire metal1 $xo [expr {$inv_yn - 0.21}] [expr {$inv_yp + 0.42}] 0.26
    via via1 metal1 metal2 $xo [expr {$inv_yn + 2.5}] 0.26 0.04
    vwire metal2 $xo [expr {$inv_yn + 2.5}] [dict get $track_up ${bit}N]
    via via2 metal2 metal3 $xo [dict get $track_up ${bit}N]
}

# Gate tracks: from the first switch on each bit to its inverter.
foreach bit {B0 B1 B2} k {0 1 2} {
    set x [expr {$inv_x0 + $k * $inv_pitch}]
    foreach net [list $bit ${bit}N] xend [list $x [expr {$x + 0.7}]] {
        set xs $xend
        dict for {name end} $ends {
            if {[lindex $end 3] eq $net} { set xs [expr {min($xs, [lindex $end 0] + 0.24)}] }
        }
        hwire metal3 [dict get $track_up $net] $xs $xend
    }
}

# Rails: VSS drops to the guard ring of the row, VDD18 comes from the top
# of unit 97 along the row.
hwire metal1 $vss_rail [expr {$inv_x0 - 2.0}] [expr {$inv_x0 + 2 * $inv_pitch + 0.45}]
vwire metal1 [expr {$inv_x0 - 2.0}] 10.3 $vss_rail 0.5
rect viali [expr {$inv_x0 - 2.2}] [expr {$ring_top - 0.085}] [expr {$inv_x0 - 1.8}] [expr {$ring_top + 0.085}]
hwire metal1 $vdd_rail [expr {$inv_x0 - 0.45}] [expr {$vdd_x + 0.25}]
vwire metal1 $vdd_x 11.1 $vdd_rail 0.5
set x97 [unit_x 97]
hwire metal1 11.3 $vdd_x [expr {$x97 + 1.0}] 0.5
rect metal1 [expr {$x97 - 1.0}] [lindex $pad_top 0] [expr {$x97 + 1.0}] 11.55

# VB DECOUPLING
# Four 25 um units, bottom plates (metal3) joined on VSS, top plates
# (metal4) on VB through a bar above them.
set cap_x0 225.5
set cap_pitch 28.0
set cap_y 25.7
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$cap_x0 + $k * $cap_pitch}]
    place sky130_fd_pr__cap_mim_m3_1 CB[expr {$k + 1}] $x $cap_y w 25 l 25
    rect metal4 [expr {$x - 5}] [expr {$cap_y + 12.0}] [expr {$x + 5}] [expr {$cap_y + 14.8}]
    if {$k < 3} {
        rect metal3 [expr {$x + 13.0}] [expr {$cap_y - 12.7}] [expr {$x + $cap_pitch - 13.0}] [expr {$cap_y + 12.7}]
    }
}
hwire metal4 [expr {$cap_y + 14.3}] [expr {$cap_x0 - 5}] [expr {$cap_x0 + 3 * $cap_pitch + 5}] 1.0

# VB reaches the first top plate from the left on metal4.
set vb_y [dict get $track_up VB]
hwire metal3 $vb_y [expr {[lindex [dict get $ends MT2_0] 0] - 0.48}] [expr {$vdd_x + 2.0}]
via via3 metal3 metal4 [expr {$vdd_x + 2.0}] $vb_y
hwire metal4 $vb_y [expr {$vdd_x + 2.0}] [expr {$cap_x0 - 12.0}] 1.0

# VSS of the plates: one stack down to the guard ring of the row.
vwire metal3 $cap_x0 10.3 [expr {$cap_y - 12.0}] 1.0
via via2 metal2 metal3 $cap_x0 $ring_top
via via1 metal1 metal2 $cap_x0 $ring_top 0.26 0.04
rect viali [expr {$cap_x0 - 0.2}] [expr {$ring_top - 0.085}] [expr {$cap_x0 + 0.2}] [expr {$ring_top + 0.085}]

# PORTS
set x0 [unit_x 0]
pin VDD18 1 metal1 [expr {$x97 - 0.8}] 10.0 [expr {$x97 + 0.8}] 11.4
pin VSS 2 metal1 [expr {$x0 - 0.8}] 3.0 [expr {$x0 + 0.8}] 7.0
foreach bit {B2 B1 B0} index {3 4 5} {
    set y [dict get $track_up $bit]
    set x [expr {$inv_x0 + [string index $bit 1] * $inv_pitch - 1.0}]
    pin $bit $index metal3 [expr {$x - 0.4}] [expr {$y - 0.2}] $x [expr {$y + 0.2}]
}
pin VB 6 metal4 [expr {$cap_x0 - 5}] [expr {$cap_y + 13.8}] $cap_x0 [expr {$cap_y + 14.8}]

select top cell
writeall force
gds write rovfbb_ladder
quit -noprompt
