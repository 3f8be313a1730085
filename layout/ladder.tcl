# Ladder-row channel levels, routing and the bias network

namespace eval ::plest::ladder {
    namespace path ::plest::strip

    # Widest nMOS finger that a contact pad may sit above, across the
    # channel from it
    variable short_n 0.60
}

# Kit rules in um (SG13G2 Layout Rules, Section 5): Metal2 width and space
dict set ::plest::rules Mn.a 0.20
dict set ::plest::rules Mn.b 0.21

# Look up a kit rule
proc ::plest::ladder::rule {name} {
    return [::plest::rule $name]
}

# Return the heights of the device windows and of the channel's levels
proc ::plest::ladder::levels {} {
    variable short_n
    set size $::plest::template::contact_size
    set well [::plest::template::row ladder nwell_bottom]
    set endcap [expr {[::plest::rule Cnt.c] - [::plest::rule M1.c1]}]

    # Device windows: nMOS clear of the tie's pSD (pSD.j) and the NWell
    # (NW.d), pMOS inside the band (pSD.i)
    set n_bottom [expr {$::plest::template::tie_half_height + [::plest::rule magic.psd_tie] + [::plest::rule pSD.j]}]
    set n_top [expr {$well - [::plest::rule NW.d]}]
    set p_top [expr {$::plest::template::psd_top - [::plest::rule pSD.i]}]

    # Contact row above the nMOS, clear of a short finger's gate end
    # (Gat.c, Gat.b), then the spine and the contact row below the pMOS
    set n_row [expr {$n_bottom + $short_n + [::plest::rule Gat.c] + [::plest::rule Gat.b] + [::plest::rule Cnt.d]}]
    set spine [expr {$n_row + $size + [::plest::rule M1.b]}]
    set p_row [expr {$spine + $size + [::plest::rule M1.b]}]

    # pMOS diffusion starts where its column's Metal1 clears the spine,
    # and inside the NWell (NW.c)
    set p_bottom [expr {max($spine + $size + [::plest::rule M1.b] - $endcap, $well + [::plest::rule NW.c])}]

    # Metal2 lanes, three below the track (a, k, b) and three above it
    # (c, m, d), each one via high; b and c keep the track's wide-metal
    # space (Mn.e), a and d keep their vias' Metal1 clear of the rails
    set half [expr {$::plest::template::track_width / 2.0}]
    set via $::plest::via_side
    set lane [lane_height]
    set space [::plest::rule Mn.b]
    set rail [expr {$::plest::template::rail_width / 2.0 + [::plest::rule M1.b]}]
    set a_bottom $rail
    set b_top [expr {$::plest::template::track_centre - $half - [::plest::rule Mn.e]}]
    set c_bottom [expr {$::plest::template::track_centre + $half + [::plest::rule Mn.e]}]
    set d_top [expr {$::plest::template::row_height - $rail}]
    set lanes [dict create a $a_bottom b [expr {$b_top - $lane}] c $c_bottom d [expr {$d_top - $lane}]]
    dict set lanes k [expr {($a_bottom + $b_top - $lane) / 2.0}]
    dict set lanes m [expr {($c_bottom + $d_top - $lane) / 2.0}]
    foreach {low high} {a k k b c m m d} {
        if {[dict get $lanes $high] - [dict get $lanes $low] - $lane < $space - 1e-6} {
            error "Metal2 lanes $low and $high are closer than [::plest::rule Mn.b]"
        }
    }

    # Bias vias hang from the spine's top inside the track
    set via_bottom [expr {$spine + $size - $via}]
    if {$via_bottom < $::plest::template::track_centre - $half - 1e-6} {
        error "the bias via leaves the track"
    }

    set result {}
    foreach {key value} [list n_bottom $n_bottom n_top $n_top p_bottom $p_bottom p_top $p_top \
            n_row $n_row spine $spine p_row $p_row \
            via [list $via_bottom [expr {$spine + $size}]]] {
        if {[llength $value] == 2} {
            dict set result $key [list [::plest::snap [lindex $value 0]] [::plest::snap [lindex $value 1]]]
        } else {
            dict set result $key [::plest::snap $value]
        }
    }
    dict for {name bottom} $lanes {
        dict set result lane_$name [list [::plest::snap $bottom] [::plest::snap [expr {$bottom + $lane}]]]
    }
    return $result
}

# Split every device's width into as many fingers as the strips draw of it,
# on the 5 nm grid, the last fingers taking what rounding leaves
proc ::plest::ladder::fingers {devices strips} {
    set counts {}
    foreach strip $strips {
        foreach {net name} [lrange $strip 0 end-1] {
            dict incr counts $name
        }
    }
    set result {}
    dict for {name count} $counts {
        if {![dict exists $devices $name]} {
            error "the schematic has no $name"
        }
        set device [dict get $devices $name]
        if {[dict get $device m] != 1 || [dict get $device ng] != 1} {
            error "$name has m=[dict get $device m] ng=[dict get $device ng]"
        }
        set steps [expr {round([dict get $device w] / 0.005)}]
        set widths {}
        for {set finger 0} {$finger < $count} {incr finger} {
            set share [expr {($steps + $count - 1 - $finger) / $count}]
            lappend widths [::plest::snap [expr {$share * 0.005}]]
        }
        dict set result $name $widths
    }
    dict for {name device} $devices {
        if {![dict exists $result $name]} {
            error "no strip draws $name"
        }
    }
    return $result
}

# Draw a poly contact in a channel row (n_row, spine or p_row) at x,
# with its Metal1 along the row
proc ::plest::ladder::row_contact {row x} {
    set y [dict get [levels] $row]
    ::plest::poly_contact $x [expr {$y + $::plest::template::contact_size / 2.0}]
}

# Draw Metal1 along a channel row from x1 to x2
proc ::plest::ladder::row_wire {row x1 x2} {
    set y [dict get [levels] $row]
    ::plest::paint metal1 [expr {min($x1, $x2)}] $y [expr {max($x1, $x2)}] [expr {$y + $::plest::template::contact_size}]
}

# Draw a Via1 at x in a lane, one lane high and a via side long
proc ::plest::ladder::lane_via {lane x} {
    set levels [levels]
    if {![dict exists $levels lane_$lane]} {
        error "no lane $lane"
    }
    lassign [dict get $levels lane_$lane] bottom top
    set half [expr {$::plest::via_side / 2.0}]
    ::plest::paint via1 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
}

# Draw Metal2 along a lane from x1 to x2
proc ::plest::ladder::lane_wire {lane x1 x2} {
    lassign [dict get [levels] lane_$lane] bottom top
    ::plest::paint metal2 [expr {min($x1, $x2)}] $bottom [expr {max($x1, $x2)}] $top
}

# Draw Metal2 across lanes at x, from one lane to another, at wire width
proc ::plest::ladder::lane_jog {x from to} {
    set levels [levels]
    set half [expr {[rule Mn.a] / 2.0}]
    set ys [concat [dict get $levels lane_$from] [dict get $levels lane_$to]]
    ::plest::paint metal2 [expr {$x - $half}] [tcl::mathfunc::min {*}$ys] [expr {$x + $half}] [tcl::mathfunc::max {*}$ys]
}

# Draw the spine from x1 to x2
proc ::plest::ladder::spine {x1 x2} {
    row_wire spine $x1 $x2
}

# Join the spine to the track with a Via1 at each x; these are the only
# vias between the bias network and the track
proc ::plest::ladder::bias_vias {xs} {
    lassign [dict get [levels] via] bottom top
    set half [expr {$::plest::via_side / 2.0}]
    foreach x $xs {
        ::plest::via via1 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
    }
}

# Join gates first..last of an nMOS strip with poly under the diffusion
proc ::plest::ladder::bottom_bar {strip first last} {
    lassign [gate_record $strip $first] - - left
    lassign [gate_record $strip $last] - - - right
    set low [expr {$::plest::template::tie_half_height + [rule Gat.d]}]
    set high [expr {[dict get [levels] n_bottom] - [rule Gat.d]}]
    ::plest::paint poly $left $low $right $high
}

# Return the bottom and top of the poly bar over the pMOS, clear of the
# diffusion and the NWell tie (Gat.d)
proc ::plest::ladder::top_bar_span {} {
    set low [expr {[dict get [levels] p_top] + [rule Gat.d]}]
    set high [expr {$::plest::template::row_height - $::plest::template::tie_half_height - [rule Gat.d]}]
    return [list $low $high]
}

# Join gates first..last of a pMOS strip with poly over the diffusion
proc ::plest::ladder::top_bar {strip first last} {
    lassign [gate_record $strip $first] - - left
    lassign [gate_record $strip $last] - - - right
    lassign [top_bar_span] low high
    ::plest::paint poly $left $low $right $high
}

# Join columns first and last with Metal1 along the outer edge of their
# contacts, across the gates between them
proc ::plest::ladder::strap {strip first last} {
    set levels [levels]
    set size $::plest::template::contact_size
    set edge [expr {[rule Cnt.c] - [rule M1.c1]}]
    set x1 [expr {[column $strip $first] - $size / 2.0}]
    set x2 [expr {[column $strip $last] + $size / 2.0}]
    if {[lindex [gate_record $strip 0] 4] < [dict get $levels spine]} {
        set y [expr {[dict get $levels n_bottom] + $edge}]
        ::plest::paint metal1 $x1 $y $x2 [expr {$y + $size}]
    } else {
        set y [expr {[dict get $levels p_top] - $edge}]
        ::plest::paint metal1 $x1 [expr {$y - $size}] $x2 $y
    }
}

# Contact a gate in a channel row (n_row, spine or p_row), dx off its
# centre, running its poly there from the diffusion
proc ::plest::ladder::gate_contact {strip index row {dx 0}} {
    set y [expr {[dict get [levels] $row] + $::plest::template::contact_size / 2.0}]
    gate_to $strip $index $y
    row_contact $row [expr {[gate $strip $index] + $dx}]
}

# Tie an nMOS gate and a pMOS gate on VBIAS to the spine through one
# contact between them
proc ::plest::ladder::shared_spine_contact {n_strip n_index p_strip p_index} {
    set y [expr {[dict get [levels] spine] + $::plest::template::contact_size / 2.0}]
    set x [::plest::snap [expr {([gate $n_strip $n_index] + [gate $p_strip $p_index]) / 2.0}]]
    gate_to $n_strip $n_index $y
    gate_to $p_strip $p_index $y
    row_contact spine $x
}

# Join an nMOS gate to the pMOS gate above it across the channel
proc ::plest::ladder::gate_across {n_strip n_index p_strip p_index} {
    lassign [gate_record $n_strip $n_index] - - left right - top
    lassign [gate_record $p_strip $p_index] - - p_left p_right bottom
    if {abs(($left + $right) - ($p_left + $p_right)) > 1e-6} {
        error "gates at [gate $n_strip $n_index] and [gate $p_strip $p_index] do not line up"
    }
    ::plest::paint poly $left $top $right $bottom
}

# Run a column's Metal1 into a channel row
proc ::plest::ladder::column_to_row {strip index row} {
    set y [dict get [levels] $row]
    lassign [column_record $strip $index] net x low high
    if {$y > $high} {
        column_to $strip $index [expr {$y + $::plest::template::contact_size}]
    } else {
        column_to $strip $index $y
    }
}

# Run a column's Metal1 to the rail it sits under
proc ::plest::ladder::column_to_rail {strip index} {
    lassign [column_record $strip $index] net x low high
    if {$low > [dict get [levels] spine]} {
        column_to $strip $index $::plest::template::row_height
    } else {
        column_to $strip $index 0
    }
}

# Draw a lane via on a column, running the column's Metal1 to it and
# keeping a short column above the least Metal1 area (M1.d)
proc ::plest::ladder::column_via {strip index lane} {
    set levels [levels]
    set size $::plest::template::contact_size
    lassign [dict get $levels lane_$lane] bottom top
    lassign [column_record $strip $index] net x low high
    column_to $strip $index $top
    column_to $strip $index $bottom
    set low [expr {min($bottom, $low)}]
    set high [expr {max($top, $high)}]
    set area [expr {$size * ($high - $low) + ($::plest::via_side - $size) * ($top - $bottom)}]
    if {$area < [rule M1.d]} {
        set more [expr {([rule M1.d] - $area) / $size + 0.01}]
        if {$bottom > [dict get $levels spine]} {
            column_to $strip $index [expr {$low - $more}]
        } else {
            column_to $strip $index [expr {$high + $more}]
        }
    }
    lane_via $lane $x
}

# Contact a pMOS gate in p_row with lane c's via right over it
proc ::plest::ladder::gate_via_c {strip index} {
    set levels [levels]
    set x [gate $strip $index]
    set half [expr {$::plest::via_side / 2.0}]
    gate_contact $strip $index p_row
    lassign [dict get $levels lane_c] bottom top
    ::plest::paint metal1 [expr {$x - $half}] [dict get $levels p_row] [expr {$x + $half}] $top
    lane_via c $x
}

# Run Metal1 from p_row up to vias in the given lanes at x
proc ::plest::ladder::lane_drop {x lanes} {
    set levels [levels]
    set half [expr {$::plest::via_side / 2.0}]
    set top [tcl::mathfunc::max {*}[lmap lane $lanes {lindex [dict get $levels lane_$lane] 1}]]
    riser $x [dict get $levels p_row] $top
    foreach lane $lanes {
        lassign [dict get $levels lane_$lane] bottom high
        ::plest::paint metal1 [expr {$x - $half}] $bottom [expr {$x + $half}] $high
        lane_via $lane $x
    }
}

# Land an nMOS gate's poly in p_row, with a drop to the given lanes
proc ::plest::ladder::gate_drop {strip index lanes} {
    gate_contact $strip $index p_row
    lane_drop [gate $strip $index] $lanes
}

# Drop from a pMOS strip's end column to the spine on side -1 (west) or 1
# (east), clear of the contact on the gate beside the column
proc ::plest::ladder::end_riser {strip index side {shift 0}} {
    set levels [levels]
    set size $::plest::template::contact_size
    lassign [column_record $strip $index] - x low
    set beside [gate $strip [expr {$side < 0 ? $index : $index - 1}]]
    set riser [expr {$beside + $side * [riser_offset $shift]}]
    riser $riser [dict get $levels spine] [expr {$low + $size}]
    ::plest::paint metal1 [expr {min($x, $riser) - $size / 2.0}] $low [expr {max($x, $riser) + $size / 2.0}] [expr {$low + $size}]
}

# Route the nMOS half of a stacked unit, strip {VBIAS MD gp MC y ...}:
# column 0 rises west of the strip, clear of the y contact on MD; y joins
# in n_row; gp takes lane a west to the landing contact of the top pMOS
# gate; the top nMOS gates 2..4 join under the strip; v goes from column 3
# through lane a to the first of v_columns, which join in n_row
proc ::plest::ladder::unit_lower {strip landing v_columns} {
    set levels [levels]
    set size $::plest::template::contact_size
    set x_md [gate $strip 0]

    # Rise from the outer VBIAS column to the spine
    lassign [column_record $strip 0] - x low
    riser [expr {$x_md - [riser_offset]}] $low [expr {[dict get $levels spine] + $size}]

    # Join y: the image gate's contact, then the y columns
    gate_contact $strip 0 n_row
    row_wire n_row $x_md [column $strip 4]
    column_to_row $strip 2 n_row
    column_to_row $strip 4 n_row

    # Tie the lower image's VBIAS gate to the spine
    gate_contact $strip 1 spine

    # Take gp west along lane a, then up to the landing contact
    column_via $strip 1 a
    lane_wire a $landing [column $strip 1]
    lane_via a $landing
    riser $landing [lindex [dict get $levels lane_a] 1] [expr {[dict get $levels n_row] + $size}]
    row_contact n_row $landing

    # Join the top nMOS gates, then v
    bottom_bar $strip 2 4
    column_via $strip 3 a
    set first [lindex $v_columns 0]
    column_via $strip $first a
    lane_wire a [column $strip 3] [column $strip $first]
    foreach index $v_columns {
        column_to_row $strip $index n_row
    }
}

# Route the pMOS half of a stacked unit, strip {... w P3 y MA gn MB VBIAS}
# over its nMOS half: MB meets MD across the channel and both contact y
# in their rows; the outer VBIAS column drops east to the spine; MA ties
# to the spine; gn takes a via in gn_lane; P3 runs down to its landing
proc ::plest::ladder::unit_upper {strip lower y_columns gn_column gn_lane landing} {
    set levels [levels]
    set size $::plest::template::contact_size
    set mb [expr {[llength [dict get $strip gates]] - 1}]
    set x_mb [gate $strip $mb]

    # Drop from the outer VBIAS column to the spine
    lassign [column_record $strip end] - x low
    riser [expr {$x_mb + [riser_offset]}] [dict get $levels spine] [expr {$low + $size}]

    # Join the image gates across the channel, then y in p_row
    gate_across $lower 0 $strip $mb
    row_contact p_row $x_mb
    set far [tcl::mathfunc::min {*}[lmap index $y_columns {column $strip $index}]]
    row_wire p_row $far $x_mb
    foreach index $y_columns {
        column_to_row $strip $index p_row
    }

    # Tie the upper image's VBIAS gate to the spine, take gn to its lane
    gate_contact $strip [expr {$mb - 1}] spine
    column_via $strip $gn_column $gn_lane

    # Run the top pMOS gate down to its landing contact
    lassign [gate_record $strip [expr {$mb - 2}]] - - left right bottom
    if {abs(($left + $right) / 2.0 - $landing) > 1e-6} {
        error "top pMOS gate at [expr {($left + $right) / 2.0}] misses its landing at $landing"
    }
    ::plest::paint poly $left [expr {[dict get $levels n_row] + $size / 2.0}] $right $bottom
}
