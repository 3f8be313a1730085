# plest_lsup33_1 layout
source [file join [file dirname [file normalize [info script]]] .. .. layout plest.tcl]

# Fingers of each device; the schematic's ng must agree
set fingers {
    MNA 6
    MNB 8
    MNS 1
    MNY 4
    MPS 1
    MPY 2
    MPK 1
    MPZ 1
}

namespace import ::plest::strip::column ::plest::strip::gate

# Return the x of a strip's column, placed with its first column at 0
proc offset {kind items index} {
    upvar 1 devices devices widths widths
    set copy $widths
    set strip [plest::strip::place $kind 0.0 $items $devices copy 0 [plest::high::window]]
    return [column $strip $index]
}

# Place the strips from west to east, with draw 0 only to find where the
# cell ends. The second nMOS strip starts with the charge path's nMOS, so
# that the pMOS pair and the charge path's pMOS sit over the pass device
# next to buffered.
proc place {devices widths strips gaps draw} {
    dict with strips {}
    set window [plest::high::window]
    set pitch [plest::strip::pitch]
    set edge [expr {[plest::rule Act.b] / 2.0 + $plest::template::contact_size / 2.0 + [plest::rule Cnt.c]}]

    set s(n_pass) [plest::strip::place hvnmos $edge $n_pass $devices widths $draw $window]
    set x [expr {[column $s(n_pass) end] + $pitch}]
    set s(n_main) [plest::strip::place hvnmos $x $n_main $devices widths $draw $window]

    # Put the charge path's pMOS drain over its nMOS drain
    set x [expr {[column $s(n_main) 0] - [offset hvpmos $p_charge end]}]
    set s(p_charge) [plest::strip::place hvpmos $x $p_charge $devices widths $draw $window]
    set x [expr {[column $s(p_charge) 0] - $pitch - [offset hvpmos $p_pair end]}]
    set s(p_pair) [plest::strip::place hvpmos $x $p_pair $devices widths $draw $window]

    # Centre the output pMOS over the output nMOS
    set output [plest::strip::gates $s(n_main) MNY]
    set shift [expr {([llength $output] - [dict get $devices MPY ng]) / 2}]
    set first [expr {[lindex $output 0] + $shift}]
    set gap [dict get $gaps p_out]
    set x [column $s(n_main) $first]
    set s(p_out) [plest::strip::place hvpmos $x $p_out $devices widths $draw $window $gap]

    if {[column $s(p_pair) 0] < $edge - 1e-6} {
        error "the cross-coupled pMOS start [column $s(p_pair) 0] um from the west edge"
    }
    if {[column $s(p_out) 0] - [column $s(p_charge) end] < $pitch - 1e-6} {
        error "the output pMOS overlap the charge path's pMOS"
    }
    set east 0.0
    foreach name [dict keys $strips] {
        set east [expr {max($east, [plest::strip::right_end $s($name)])}]
    }
    set s(east) [expr {$east + [plest::rule Act.b] / 2.0}]
    set s(output_shift) $shift
    return [array get s]
}

plest::generate plest_lsup33_1 {
    set devices [plest::schematic_devices plest_lsup33_1]
    set widths [plest::high::fingers $devices $fingers]
    set size $plest::template::contact_size
    set pad [expr {$size / 2.0 + [plest::rule Cnt.d]}]
    foreach name {MNS MPS MPK MPZ} {
        if {[dict get $fingers $name] != 1} {
            error "$name has [dict get $fingers $name] fingers, the layout draws one"
        }
    }

    # Build the strips from the finger counts. The pull-down splits around
    # the output nMOS, an odd number of fingers west of it, so that both
    # sides share VSS with it.
    set count [dict get $fingers MNA]
    set west [expr {min(($count / 2) | 1, $count)}]
    set strips [dict create \
        n_pass [plest::strip::alternate MNB [dict get $fingers MNB] A buffered] \
        n_main [plest::strip::chain \
            [plest::strip::alternate MNS 1 charge inverted] \
            [plest::strip::alternate MNA $west inverted VSS] \
            [plest::strip::alternate MNY [dict get $fingers MNY] VSS Y] \
            [expr {$count > $west ? [plest::strip::alternate MNA [expr {$count - $west}] VSS inverted] : ""}]] \
        p_pair [plest::strip::chain \
            [plest::strip::alternate MPZ 1 buffered VDD] \
            [plest::strip::alternate MPK 1 VDD inverted]] \
        p_charge [plest::strip::alternate MPS 1 VDD charge] \
        p_out [plest::strip::alternate MPY [dict get $fingers MPY] Y VDD]]

    # Match the output pMOS gate pitch to the nMOS
    set length_n [dict get $devices MNY l]
    set length_p [dict get $devices MPY l]
    set gaps [dict create p_out [plest::snap [expr {[plest::rule Cnt.f] + ($length_n - $length_p) / 2.0}]]]
    if {([dict get $fingers MNY] - [dict get $fingers MPY]) % 2 != 0} {
        error "MNY and MPY fingers differ by an odd number, so MPY cannot centre over MNY"
    }

    # Size the cell from a first placement, then draw the strips
    array set s [place $devices $widths $strips $gaps 0]
    set sites [expr {int(ceil($s(east) / $plest::template::site_width - 1e-6))}]
    set width [plest::begin plest_lsup33_1 $sites high]
    array set s [place $devices $widths $strips $gaps 1]
    puts "plest: plest_lsup33_1 is $sites sites wide"

    # Tie the pass gates to the track
    set last [expr {[llength [dict get $s(n_pass) gates]] - 1}]
    plest::high::gate_bar $s(n_pass) 0 $last low_row
    set x [gate $s(n_pass) 0]
    plest::high::row_contact low_row $x
    lassign [plest::high::track_via $x] via_bottom via_top
    plest::high::via_riser $x [lindex [plest::high::level low_row] 0] $via_top

    # Join buffered in the middle row. The pMOS gates take their contacts
    # in the high row, because poly in the middle row would come too near
    # the pass gates' bar.
    set xs {}
    foreach index [plest::strip::columns $s(n_pass) buffered] {
        plest::high::column_to_row $s(n_pass) $index middle_row
        lappend xs [column $s(n_pass) $index]
    }
    foreach index [plest::strip::columns $s(p_pair) buffered] {
        plest::high::column_to_row $s(p_pair) $index middle_row
        lappend xs [column $s(p_pair) $index]
    }
    foreach strip [list $s(p_pair) $s(p_charge)] device {MPK MPS} {
        set index [plest::strip::gates $strip $device]
        plest::high::gate_contact $strip $index high_row
        set x [gate $strip $index]
        plest::strip::riser $x [lindex [plest::high::level middle_row] 0] [lindex [plest::high::level high_row] 1]
        lappend xs $x
    }
    set xs [lsort -real $xs]
    plest::high::row_wire middle_row [lindex $xs 0] [lindex $xs end]

    # Join A under the strips through a pad between them
    set a_columns [plest::strip::columns $s(n_pass) A]
    if {[lindex $a_columns end] != [llength [dict get $s(n_pass) columns]] - 1} {
        error "the pass device's east column is not A"
    }
    foreach index $a_columns {
        plest::high::column_to_row $s(n_pass) $index under_row
    }
    lassign [plest::strip::gate_record $s(n_pass) $last] - - - right
    lassign [plest::strip::gate_record $s(n_main) 0] - - left
    set pad_x [plest::snap [expr {$right + [plest::rule Gat.b] + $pad}]]
    if {$pad_x + $pad > $left - [plest::rule Gat.b] + 1e-6} {
        error "A's pad at $pad_x does not fit between the strips (Gat.b)"
    }
    plest::high::row_contact under_row $pad_x
    plest::high::row_wire under_row [column $s(n_pass) [lindex $a_columns 0]] $pad_x
    set a_gates [plest::strip::gates $s(n_main) MNA]
    lassign [plest::strip::gate_record $s(n_main) [lindex $a_gates end]] - - - right
    plest::high::under_bar $s(n_main) [expr {$pad_x - $pad}] $right $a_gates

    # Take VSS and VDD to their rails
    foreach index [plest::strip::columns $s(n_main) VSS] {
        plest::high::column_to_rail $s(n_main) $index
    }
    foreach name {p_pair p_charge p_out} {
        foreach index [plest::strip::columns $s($name) VDD] {
            plest::high::column_to_rail $s($name) $index
        }
    }

    # Run charge and Y straight across the channel
    plest::strip::column_across $s(n_main) 0 $s(p_charge) [expr {[llength [dict get $s(p_charge) columns]] - 1}]
    set output [plest::strip::gates $s(n_main) MNY]
    set first [expr {[lindex $output 0] + $s(output_shift)}]
    set index $first
    foreach record [dict get $s(p_out) columns] {
        set net [lindex [plest::strip::column_record $s(n_main) $index] 0]
        if {[lindex $record 0] eq "Y"} {
            if {$net ne "Y"} {
                error "output pMOS column over nMOS column $index on $net"
            }
            plest::strip::column_across $s(n_main) $index $s(p_out) [expr {$index - $first}]
        }
        incr index
    }

    # Join the output gates, the middle ones straight across
    plest::high::gate_bar $s(n_main) [lindex $output 0] [lindex $output end] low_row
    set index $first
    foreach record [dict get $s(p_out) gates] {
        plest::high::gate_across $s(n_main) $index $s(p_out) [expr {$index - $first}]
        incr index
    }

    # Gate the charge path's nMOS from Y. Its poly runs east under the
    # riser of inverted to a contact, so that Y's row stays clear of it.
    set y_columns [plest::strip::columns $s(n_main) Y]
    set index [plest::strip::gates $s(n_main) MNS]
    lassign [plest::high::level middle_row] bottom top
    set x [gate $s(n_main) $index]
    set contact_x [gate $s(n_main) [expr {$index + 1}]]
    lassign [plest::strip::gate_record $s(n_main) $index] - - - - - gate_top
    plest::paint poly [expr {$x - $pad}] $gate_top [expr {$x + $pad}] [expr {$top + [plest::rule Cnt.d]}]
    plest::paint poly [expr {$x - $pad}] [expr {$bottom - [plest::rule Cnt.d]}] \
        [expr {$contact_x + $pad}] [expr {$top + [plest::rule Cnt.d]}]
    plest::high::row_contact middle_row $contact_x
    plest::high::row_wire middle_row $contact_x [column $s(n_main) [lindex $y_columns end]]

    # Join inverted along lane k and the low row
    set inverted [plest::strip::columns $s(n_main) inverted]
    foreach index $inverted {
        plest::high::column_via $s(n_main) $index lane_k
    }
    plest::high::lane_wire lane_k [column $s(n_main) [lindex $inverted 0]] [column $s(n_main) [lindex $inverted end]]
    set west_drains [lmap index $inverted {expr {$index < [lindex $output 0] ? $index : [continue]}}]
    if {$west_drains eq "" || [lindex $inverted 0] != 1} {
        error "inverted has no drain between the charge path's nMOS and the output nMOS"
    }
    set x [gate $s(n_main) [lindex $output 0]]
    plest::high::row_contact low_row $x
    plest::high::column_to_row $s(n_main) [lindex $west_drains end] low_row
    plest::high::row_wire low_row [column $s(n_main) [lindex $west_drains end]] $x

    # Take inverted along lane m to the pMOS pair, well clear of the
    # track, which inverted would otherwise load
    lassign [plest::high::level high_row] high_bottom
    lassign [plest::high::level lane_m] lane_bottom lane_top
    set xs {}
    set riser [lindex $west_drains 0]
    plest::strip::column_to $s(n_main) $riser $lane_top
    plest::high::lane_via lane_m [column $s(n_main) $riser]
    lappend xs [column $s(n_main) $riser]
    set index [lindex [plest::strip::columns $s(p_pair) inverted] 0]
    plest::high::column_via $s(p_pair) $index lane_m
    lappend xs [column $s(p_pair) $index]
    set index [plest::strip::gates $s(p_pair) MPZ]
    plest::high::gate_contact $s(p_pair) $index high_row
    set x [gate $s(p_pair) $index]
    plest::high::via_riser $x $high_bottom $lane_top
    plest::high::lane_via lane_m $x
    lappend xs $x
    set xs [lsort -real $xs]
    plest::high::lane_wire lane_m [lindex $xs 0] [lindex $xs end]

    # Draw the row: well, pSD band, ThickGateOx band, rails, ties, track
    plest::frame

    # Label the pins
    lassign [plest::high::level under_row] bottom
    lassign [plest::strip::column_record $s(n_pass) end] - - - top
    plest::high::pin_bar A $s(n_pass) end $bottom $top input
    set index [lindex $y_columns 0]
    lassign [plest::strip::column_record $s(n_main) $index] - - bottom
    lassign [plest::strip::column_record $s(p_out) 0] - - - top
    plest::high::pin_bar Y $s(n_main) $index $bottom $top output
}
