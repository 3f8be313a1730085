# plest_lsup24_1 layout
source [file join [file dirname [file normalize [info script]]] .. .. layout plest.tcl]

namespace import ::plest::strip::column ::plest::strip::gate

# Return a gate's offset from the first column of its strip, as drawn
proc offset {kind items index} {
    upvar 1 devices devices widths widths window window
    return [plest::strip::gate_offset $kind $items $devices widths $index $window]
}

# Place the strips from west to east, with draw 0 only to find where the
# cell ends. Each stacked unit (output leg y, left branch l, right branch
# r) puts its upper image gate over its lower one and leaves a well west
# of its nMOS half for the landing of its top pMOS gate.
proc place {devices widths strips draw} {
    dict with strips {}
    set window [plest::ladder::levels]
    set size $plest::template::contact_size
    set pitch [plest::strip::pitch]
    set beside [plest::strip::pad_offset]
    set clear [expr {$::plest::via_side / 2.0 + [plest::rule M1.b] + $size / 2.0}]
    set edge [expr {[plest::rule Act.b] / 2.0 + $size / 2.0 + [plest::rule Cnt.c]}]

    # Place the output leg's unit at the west edge, the P driver's fingers
    # either side of P's landing and the outer nMOS last
    set x_y [expr {$edge + [offset pmos $p_y 4]}]
    set s(p_y) [plest::strip::place pmos [expr {$x_y - [offset pmos $p_y 4]}] $p_y $devices widths $draw $window]
    set s(n_y) [plest::strip::place nmos [expr {$x_y - [offset nmos $n_y 0]}] $n_y $devices widths $draw $window]
    set s(n_yb) [plest::strip::place nmos [expr {[column $s(n_y) end] + $pitch}] $n_yb $devices widths $draw $window]
    set s(p_landing) [expr {[column $s(n_yb) end] + $beside}]
    set s(n_yp) [plest::strip::place nmos [expr {$s(p_landing) + $beside}] $n_yp $devices widths $draw $window]
    set s(n_yo) [plest::strip::place nmos [expr {[column $s(n_yp) end] + $pitch}] $n_yo $devices widths $draw $window]

    # Place the output leg's pMOS: holders and middle devices clear of
    # gnY's drop, the P driver over its nMOS twin, the outer devices past
    # the P line
    set drop [gate $s(n_y) 2]
    set holder [expr {$drop + $size / 2.0 + [plest::rule M1.c1] + [plest::rule M1.b] + $size / 2.0 \
        - [offset pmos $p_y1 0] + [plest::strip::riser_offset [holder_shift pmos $p_y1 0 1]]}]
    set s(p_y1) [plest::strip::place pmos [plest::snap $holder] $p_y1 $devices widths $draw $window]
    set s(p_yb) [plest::strip::place pmos [expr {[gate $s(n_yb) 3] - [offset pmos $p_yb 0]}] $p_yb $devices widths $draw $window]
    set s(p_yo) [plest::strip::place pmos [expr {$s(p_landing) + $beside}] $p_yo $devices widths $draw $window]

    # Place the left branch past its well, the right branch's outer pMOS
    # over one of its top nMOS, then its middle pMOS group and outer pMOS
    set x_l [plest::snap [expr {[column $s(n_yo) end] + [offset pmos $p_l 2] - [offset pmos $p_l 0] + $clear}]]
    set s(p_l) [plest::strip::place pmos [expr {$x_l - [offset pmos $p_l 2]}] $p_l $devices widths $draw $window]
    set s(n_l) [plest::strip::place nmos [expr {$x_l - [offset nmos $n_l 0]}] $n_l $devices widths $draw $window]
    set s(n_lb) [plest::strip::place nmos [expr {[column $s(n_l) end] + $pitch}] $n_lb $devices widths $draw $window]
    set s(n_lc) [plest::strip::place nmos [expr {[column $s(n_lb) end] + $pitch}] $n_lc $devices widths $draw $window]
    set s(n_a) [plest::strip::place nmos [expr {[column $s(n_lc) end] + $pitch}] $n_a $devices widths $draw $window]
    set s(p_lg) [plest::strip::place pmos [expr {[gate $s(n_l) 4] - [offset pmos $p_lg 0]}] $p_lg $devices widths $draw $window]
    set s(p_lk) [plest::strip::place pmos [expr {[column $s(p_lg) end] + $pitch}] $p_lk $devices widths $draw $window]
    set shift [plest::strip::contact_shift $s(p_lk) 2 2]
    set x [expr {[gate $s(p_lk) 2] + [plest::strip::riser_offset $shift] + $size / 2.0 + [plest::rule M1.b] + $size / 2.0}]
    set s(p_l1) [plest::strip::place pmos [plest::snap $x] $p_l1 $devices widths $draw $window]

    # Place the right branch past its well, or past the left branch's pMOS
    # with room for its own middle pMOS group west of its unit
    set x_r_n [expr {[column $s(n_a) end] + [offset pmos $p_r 5] - [offset pmos $p_r 3] + $clear}]
    set x_r_p [expr {[column $s(p_l1) end] + max($pitch, [riser_room $p_r]) + [offset pmos $p_r 5]}]
    set x_r [plest::snap [expr {max($x_r_n, $x_r_p)}]]
    set s(n_r) [plest::strip::place nmos [expr {$x_r - [offset nmos $n_r 0]}] $n_r $devices widths $draw $window]
    set s(p_r) [plest::strip::place pmos [expr {$x_r - [offset pmos $p_r 5]}] $p_r $devices widths $draw $window]
    set s(p_rg) [plest::strip::place pmos [expr {[gate $s(n_r) 4] - [offset pmos $p_rg 0]}] $p_rg $devices widths $draw $window]

    set east 0.0
    foreach name [dict keys $strips] {
        set east [expr {max($east, [plest::strip::right_end $s($name)])}]
    }
    set s(east) [expr {$east + [plest::rule Act.b] / 2.0}]
    return [array get s]
}

# Return how far a holder gate's p_row contact moves away from the wider
# capacitor diffusion on its column, on a trial placement of the strip
proc holder_shift {kind items index column} {
    upvar 1 devices devices widths widths window window
    set copy $widths
    set strip [plest::strip::place $kind 0.0 $items $devices copy 0 $window]
    return [plest::strip::contact_shift $strip $index $column]
}

# Return how far a pMOS strip's first column keeps from the strip before
# it, for the riser west of that column past its holder contact
proc riser_room {items} {
    upvar 1 devices devices widths widths window window
    set copy $widths
    set strip [plest::strip::place pmos 0.0 $items $devices copy 0 $window]
    set shift [plest::strip::contact_shift $strip 0 1]
    set size $plest::template::contact_size
    return [expr {[plest::strip::riser_offset $shift] - [gate $strip 0] + $size / 2.0 + [plest::rule M1.b] + $size / 2.0}]
}

plest::generate plest_lsup24_1 {
    set bias VBIAS
    set devices [plest::schematic_devices plest_lsup24_1]
    set levels [plest::ladder::levels]
    set size $plest::template::contact_size

    # Strips as column nets and devices. A column given a height keeps its
    # Metal1 clear of a lane-b via beside it (low) or of a p_row wire
    # passing under it (high).
    set endcap [expr {[plest::rule Cnt.c] - [plest::rule M1.c1]}]
    set low [plest::snap [expr {[lindex [dict get $levels lane_b] 0] - [plest::rule M1.b] - [dict get $levels n_bottom] + $endcap}]]
    set high [plest::snap [expr {[dict get $levels p_top] - [dict get $levels p_row] - $size - [plest::rule M1.b] + $endcap}]]
    set strips [dict create \
        n_y {$bias MDY gpY MCY Y MNT vo MNT Y MNT vo MNM xo MNM vo MNM xo MNM vo} \
        n_yb {xo MCVY xo MCVY xo MHY $bias MNB P} \
        n_yp {P MNB $bias} \
        n_yo {VSS/$low MNO xo/$low MNO VSS} \
        n_l {$bias MDL gpL MCL yL MN3L vL MN3L yL MN3L vL MN2L xL MN2L vL MN2L xL MN2L vL} \
        n_lb {xL MCVL xL MCVL xL MHL $bias} \
        n_lc {xL MN1L VSS MN1L xL} \
        n_a {A MN1R xR} \
        n_r {$bias MDR gpR MCR yR MN3R vR MN3R yR MN3R vR MN2R xR MN2R vR MN2R xR MCVR xR MCVR xR MHR $bias} \
        p_y {uo MPT Y MPT uo/$high MPT Y MAY gnY MBY $bias} \
        p_y1 {$bias MKY wo/$high MCWY wo/$high MPM uo MPM wo/$high MPM uo} \
        p_yb {VDD MPB P} \
        p_yo {VDD MPO wo MPO VDD MPO wo} \
        p_l {wL MP3L yL MAL gnL MBL $bias} \
        p_lg {zR/$high MP1R VDD/$high MCGL VDD} \
        p_lk {wL MP2L zL/$high MCWL zL/$high MKL $bias} \
        p_l1 {VDD MP1L zL MP1L VDD} \
        p_r {$bias MKR zR/$high MCWR zR/$high MP2R wR MP3R yR MAR gnR MBR $bias} \
        p_rg {VDD MCGR VDD}]
    dict for {name items} $strips {
        dict set strips $name [subst -nobackslashes -nocommands $items]
    }
    set widths [plest::ladder::fingers $devices [dict values $strips]]

    # Size the cell from a first placement, then draw the strips
    array set s [place $devices $widths $strips 0]
    set sites [expr {int(ceil($s(east) / $plest::template::site_width - 1e-6))}]
    set width [plest::begin plest_lsup24_1 $sites ladder]
    array set s [place $devices $widths $strips 1]
    dict with strips {}
    puts "plest: plest_lsup24_1 is $sites sites wide"

    # Route the units' nMOS halves and tie each group of middle nMOS gates
    # to the spine once
    plest::ladder::unit_lower $s(n_y) [gate $s(p_y) 2] {5 7 9}
    plest::ladder::unit_lower $s(n_l) [gate $s(p_l) 0] {5 7 9}
    plest::ladder::unit_lower $s(n_r) [gate $s(p_r) 3] {5 7}
    plest::ladder::bottom_bar $s(n_y) 5 8
    plest::ladder::bottom_bar $s(n_l) 5 8
    plest::ladder::bottom_bar $s(n_r) 5 7
    plest::ladder::gate_contact $s(n_r) 5 spine

    # Join the output leg's vo to its holder caps and xo along lane a
    plest::ladder::gate_contact $s(n_yb) 0 n_row
    plest::ladder::row_wire n_row [column $s(n_y) 5] [gate $s(n_yb) 0]
    plest::ladder::bottom_bar $s(n_yb) 0 2
    plest::ladder::column_to_row $s(n_yb) 3 spine
    plest::ladder::strap $s(n_yb) 0 2
    foreach {strip index} [list $s(n_y) 6 $s(n_y) 8 $s(n_yb) 0 $s(n_yo) 1] {
        plest::ladder::column_via $strip $index a
    }
    plest::ladder::lane_wire a [column $s(n_y) 6] [column $s(n_yo) 1]

    # Join P's driver fingers and its landing in n_row
    plest::paint poly [lindex [plest::strip::gate_record $s(n_yb) 3] 2] \
        [expr {$plest::template::tie_half_height + [plest::rule Gat.d]}] \
        [lindex [plest::strip::gate_record $s(n_yp) 0] 3] [expr {[dict get $levels n_bottom] - [plest::rule Gat.d]}]
    plest::ladder::column_to_row $s(n_yb) 4 n_row
    plest::ladder::column_to_row $s(n_yp) 0 n_row
    plest::ladder::row_contact n_row $s(p_landing)
    plest::ladder::row_wire n_row [column $s(n_yb) 4] [column $s(n_yp) 0]
    plest::ladder::column_to_row $s(n_yp) 1 spine

    # Bring xL to the outer nMOS through lane b, run VSS to its rail
    plest::ladder::bottom_bar $s(n_yo) 0 1
    plest::ladder::gate_contact $s(n_yo) 0 n_row
    set x [gate $s(n_yo) 0]
    lassign [dict get $levels lane_b] bottom
    plest::paint metal1 [expr {$x - $::plest::via_side / 2.0}] $bottom [expr {$x + $::plest::via_side / 2.0}] \
        [expr {[dict get $levels n_row] + $size}]
    plest::ladder::lane_via b $x
    plest::ladder::column_to_rail $s(n_yo) 0
    plest::ladder::column_to_rail $s(n_yo) 2

    # Join the left branch's vL to its holder caps, xL along lane a and
    # west along lane b
    plest::ladder::gate_contact $s(n_lb) 0 n_row
    plest::ladder::row_wire n_row [column $s(n_l) 5] [gate $s(n_lb) 0]
    plest::ladder::bottom_bar $s(n_lb) 0 2
    plest::ladder::column_to_row $s(n_lb) 3 spine
    plest::ladder::strap $s(n_lb) 0 2
    foreach {strip index} [list $s(n_l) 6 $s(n_l) 8 $s(n_lb) 0 $s(n_lc) 0 $s(n_lc) 2] {
        plest::ladder::column_via $strip $index a
    }
    plest::ladder::lane_wire a [column $s(n_l) 6] [column $s(n_lc) 2]
    plest::ladder::column_via $s(n_lb) 2 b
    plest::ladder::lane_wire b [gate $s(n_yo) 0] [column $s(n_lb) 2]

    # Join A from the outer nMOS gates to the pass device's source
    plest::ladder::bottom_bar $s(n_lc) 0 1
    plest::ladder::gate_contact $s(n_lc) 1 n_row
    plest::ladder::row_wire n_row [gate $s(n_lc) 1] [column $s(n_a) 0]
    plest::ladder::column_to_row $s(n_a) 0 n_row
    plest::ladder::column_to_rail $s(n_lc) 1

    # Join the right branch's vR to its holder caps, xR along lanes a and k
    plest::ladder::gate_contact $s(n_r) 8 n_row
    plest::ladder::row_wire n_row [column $s(n_r) 5] [gate $s(n_r) 8]
    plest::ladder::bottom_bar $s(n_r) 8 10
    plest::ladder::column_to_row $s(n_r) 11 spine
    plest::ladder::strap $s(n_r) 8 10
    plest::ladder::column_via $s(n_r) 6 a
    plest::ladder::column_via $s(n_r) 8 a
    plest::ladder::lane_wire a [column $s(n_r) 6] [column $s(n_r) 8]
    plest::ladder::column_via $s(n_a) 1 k
    plest::ladder::lane_wire k [column $s(n_a) 1] [column $s(n_r) 6]
    plest::ladder::lane_jog [column $s(n_r) 6] a k

    # Route the output leg's pMOS unit, uo over lanes d and c, gnY to lane d
    plest::ladder::unit_upper $s(p_y) $s(n_y) {1 3} 4 d [gate $s(p_y) 2]
    plest::ladder::top_bar $s(p_y) 0 2
    plest::ladder::column_via $s(p_y) 0 d
    plest::ladder::column_via $s(p_y) 2 d
    plest::ladder::lane_wire d [column $s(p_y) 0] [column $s(p_y) 2]
    plest::ladder::column_via $s(p_y) 0 c
    plest::ladder::gate_drop $s(n_y) 2 d
    plest::ladder::lane_wire d [column $s(p_y) 4] [gate $s(n_y) 2]

    # Join uo in p_row over the holder caps and middle pMOS, whose gates
    # share a spine contact with the middle nMOS gates
    set shift [plest::strip::contact_shift $s(p_y1) 0 1]
    plest::ladder::end_riser $s(p_y1) 0 -1 $shift
    plest::ladder::gate_contact $s(p_y1) 0 p_row -$shift
    plest::ladder::top_bar $s(p_y1) 0 1
    plest::ladder::row_wire p_row [gate $s(p_y1) 0] [column $s(p_y1) 5]
    plest::ladder::column_to_row $s(p_y1) 3 p_row
    plest::ladder::column_to_row $s(p_y1) 5 p_row
    plest::ladder::top_bar $s(p_y1) 2 4
    plest::ladder::shared_spine_contact $s(n_y) 7 $s(p_y1) 3
    plest::ladder::column_via $s(p_y1) 3 c
    plest::ladder::lane_wire c [column $s(p_y) 0] [column $s(p_y1) 3]
    plest::ladder::strap $s(p_y1) 1 2
    plest::ladder::column_via $s(p_y1) 2 d
    plest::ladder::column_via $s(p_y1) 4 d

    # Join the P driver's gate to its nMOS twin and gnR from lane c
    plest::ladder::gate_across $s(n_yb) 3 $s(p_yb) 0
    plest::ladder::gate_via_c $s(p_yb) 0
    plest::ladder::column_to_rail $s(p_yb) 0

    # Run the P line from its landing up to the outer pMOS gates' bar, with
    # a contact to the driver's drain beside the bar
    set p_top [dict get $levels p_top]
    set bar [expr {$p_top + [plest::rule Gat.d]}]
    set line [expr {[plest::rule Gat.a] / 2.0}]
    set x $s(p_landing)
    plest::paint poly [expr {$x - $line}] [expr {[dict get $levels n_row] + $size / 2.0}] [expr {$x + $line}] $bar
    set y [expr {$p_top - [plest::rule Cnt.c] - $size / 2.0}]
    plest::strip::upright_contact $x $y
    plest::paint poly [expr {$x - $size / 2.0 - [plest::rule Cnt.d]}] $y [expr {$x + $size / 2.0 + [plest::rule Cnt.d]}] $bar
    plest::paint metal1 [expr {[column $s(p_yb) 1] - $size / 2.0}] [expr {$y - $size / 2.0}] [expr {$x + $size / 2.0}] [expr {$y + $size / 2.0}]
    plest::ladder::top_bar $s(p_yo) 0 2
    lassign [plest::ladder::top_bar_span] low high
    plest::paint poly [expr {$x - $line}] $low [lindex [plest::strip::gate_record $s(p_yo) 0] 2] $high

    # Join the outer pMOS to VDD and wo along lane d
    plest::ladder::column_to_rail $s(p_yo) 0
    plest::ladder::column_to_rail $s(p_yo) 2
    plest::ladder::column_via $s(p_yo) 1 d
    plest::ladder::column_via $s(p_yo) 3 d
    plest::ladder::lane_wire d [column $s(p_y1) 2] [column $s(p_yo) 3]

    # Route the left branch's pMOS unit, wL east along lane m, gnL along
    # lane d to its drop
    plest::ladder::unit_upper $s(p_l) $s(n_l) {1} 2 d [gate $s(p_l) 0]
    plest::ladder::column_via $s(p_l) 0 m
    plest::ladder::gate_drop $s(n_l) 2 d
    plest::ladder::lane_wire d [column $s(p_l) 2] [gate $s(n_l) 2]

    # Join the right branch's outer pMOS gate straight to a top nMOS gate
    # below it, and the image capacitor beside it to gnL's drop
    plest::ladder::gate_across $s(n_l) 4 $s(p_lg) 0
    plest::ladder::gate_contact $s(p_lg) 1 p_row
    plest::ladder::row_wire p_row [gate $s(n_l) 2] [gate $s(p_lg) 1]
    plest::ladder::column_to_rail $s(p_lg) 1
    plest::ladder::column_to_rail $s(p_lg) 2
    plest::ladder::column_via $s(p_lg) 0 d

    # Join wL in p_row over the left middle pMOS and holder caps
    set shift [plest::strip::contact_shift $s(p_lk) 2 2]
    plest::ladder::column_via $s(p_lk) 0 m
    plest::ladder::lane_wire m [column $s(p_l) 0] [column $s(p_lk) 0]
    plest::ladder::gate_contact $s(p_lk) 2 p_row $shift
    plest::ladder::top_bar $s(p_lk) 1 2
    plest::ladder::row_wire p_row [column $s(p_lk) 0] [gate $s(p_lk) 2]
    plest::ladder::column_to_row $s(p_lk) 0 p_row
    plest::ladder::shared_spine_contact $s(n_l) 7 $s(p_lk) 0
    plest::ladder::strap $s(p_lk) 1 2
    plest::ladder::end_riser $s(p_lk) 3 1 $shift

    # Take zL to lane m, filling the notch up to the cap strap
    plest::ladder::column_via $s(p_lk) 1 m
    set x [column $s(p_lk) 1]
    plest::paint metal1 [expr {$x - $::plest::via_side / 2.0}] [lindex [dict get $levels lane_m] 0] \
        [expr {$x + $::plest::via_side / 2.0}] [expr {$p_top - [plest::rule Cnt.c] + [plest::rule M1.c1]}]

    # Join the left outer pMOS to gnR from lane c and zL along lane m
    plest::ladder::top_bar $s(p_l1) 0 1
    plest::ladder::gate_via_c $s(p_l1) 0
    plest::ladder::column_via $s(p_l1) 1 m
    plest::ladder::lane_wire m [column $s(p_lk) 1] [column $s(p_l1) 1]
    plest::ladder::column_to_rail $s(p_l1) 0
    plest::ladder::column_to_rail $s(p_l1) 2

    # Join wR in p_row over the right holder caps and middle pMOS, and zR
    # from its outer pMOS along lane d
    set shift [plest::strip::contact_shift $s(p_r) 0 1]
    plest::ladder::end_riser $s(p_r) 0 -1 $shift
    plest::ladder::gate_contact $s(p_r) 0 p_row -$shift
    plest::ladder::top_bar $s(p_r) 0 1
    plest::ladder::row_wire p_row [gate $s(p_r) 0] [column $s(p_r) 3]
    plest::ladder::column_to_row $s(p_r) 3 p_row
    plest::ladder::shared_spine_contact $s(n_a) 0 $s(p_r) 2
    plest::ladder::strap $s(p_r) 1 2
    plest::ladder::column_via $s(p_r) 1 d
    plest::ladder::lane_wire d [column $s(p_lg) 0] [column $s(p_r) 1]

    # Route the right branch's pMOS unit, gnR east along lane m to its drop
    # and west along lane c to the left outer pMOS and the P driver
    plest::ladder::unit_upper $s(p_r) $s(n_r) {4} 5 m [gate $s(p_r) 3]
    plest::ladder::gate_drop $s(n_r) 2 {c m}
    plest::ladder::lane_wire m [column $s(p_r) 5] [gate $s(n_r) 2]
    plest::ladder::lane_wire c [gate $s(p_yb) 0] [gate $s(n_r) 2]

    # Join the right image capacitor's gate straight to a top nMOS gate
    plest::ladder::gate_across $s(n_r) 4 $s(p_rg) 0
    plest::ladder::column_to_rail $s(p_rg) 0
    plest::ladder::column_to_rail $s(p_rg) 1

    # Draw the row: well, pSD band, rails, ties, track and the spine
    plest::frame
    set west [expr {[gate $s(n_y) 0] - [plest::strip::riser_offset] - $size / 2.0}]
    plest::ladder::spine $west [expr {[column $s(n_r) end] + $size / 2.0}]

    # Join the bias network to the track over three rising VBIAS columns
    set bias_vias [list [column $s(n_yb) 3] [column $s(n_lb) 3] [column $s(n_r) 11]]
    plest::ladder::bias_vias $bias_vias

    # Make A the pass device's source column and Y the output leg's y column
    set top [expr {[dict get $levels n_row] + $size}]
    foreach {name strip index direction} [list A $s(n_a) 0 input Y $s(n_y) 4 output] {
        lassign [plest::strip::column_record $strip $index] - x low
        plest::pin $name [expr {$x - $size / 2.0}] $low [expr {$x + $size / 2.0}] $top $direction signal
    }
}
