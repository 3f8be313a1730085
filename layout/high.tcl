# High-row device window, channel rows and lanes

namespace eval ::plest::high {
    namespace path ::plest::strip

    # Half width of a signal pin bar: under the 0.30 um that needs the M1.e
    # space, and wide enough for the router's Via1 (0.21 um of Metal1)
    variable pin_half 0.14
}

# Kit rules in um (SG13G2 Layout Rules, Section 5): Metal1 space beside a
# line wider than 0.30 um over a run of more than 1 um, such as a rail
dict set ::plest::rules M1.e 0.22

# Return the device windows of the high row for ::plest::strip::place
proc ::plest::high::window {} {
    set well [::plest::template::row high nwell_bottom]
    return [dict create \
        n_bottom [::plest::snap $::plest::template::hv_diffusion_bottom] \
        n_top [::plest::snap [expr {$well - [::plest::rule NW.d1]}]] \
        p_bottom [::plest::snap [expr {$well + [::plest::rule NW.c1]}]] \
        p_top [::plest::snap $::plest::template::hv_diffusion_top]]
}

# Return the heights of the channel rows, lanes and poly bars as
# {bottom top} pairs. The low and high rows hold poly contacts clear of
# the diffusion (Cnt.e) and of the strips' column Metal1 (M1.b).
proc ::plest::high::levels {} {
    set window [window]
    dict with window {}
    set size $::plest::template::contact_size
    set space [::plest::rule M1.b]
    set column_reach [expr {[::plest::rule Cnt.c] - [::plest::rule M1.c1]}]

    # Contact rows over the nMOS and under the pMOS, and the row between
    set low [expr {max($n_top + [::plest::rule Cnt.e], $n_top - $column_reach + $space)}]
    set high [expr {min($p_bottom - [::plest::rule Cnt.e], $p_bottom + $column_reach - $space) - $size}]
    set middle [expr {($low + $size + $high) / 2.0 - $size / 2.0}]
    if {$middle - $low - $size < $space - 1e-6} {
        error "no room for a middle row between [::plest::snap $low] and [::plest::snap $high]"
    }

    # Metal1 under the nMOS along the rail, clear of the column feet
    set under [expr {$::plest::template::rail_width / 2.0 + [::plest::rule M1.e]}]
    if {$under + $size + $space > $n_bottom + $column_reach + 1e-6} {
        error "no room for Metal1 under the nMOS"
    }

    # Poly under the nMOS, clear of the tie (Gat.d) and of the gate ends
    # that it passes (Gat.c, Gat.b)
    set bar_bottom [expr {$::plest::template::tie_half_height + [::plest::rule Gat.d]}]
    set bar_top [expr {$n_bottom - [::plest::rule Gat.c] - [::plest::rule Gat.b]}]
    if {$bar_top - $bar_bottom < [::plest::rule Gat.a] - 1e-6} {
        error "no room for poly under the nMOS"
    }

    # Metal2 lanes: k over the nMOS contacts, m over the pMOS contacts
    set lane [lane_height]
    set half_track [expr {$::plest::template::track_width / 2.0}]
    set k_bottom [expr {($n_bottom + $n_top - $lane) / 2.0}]
    set m_bottom [expr {($p_bottom + $p_top - $lane) / 2.0}]
    if {$k_bottom + $lane > $::plest::template::track_centre - $half_track - [::plest::rule Mn.e] + 1e-6
            || $m_bottom < $::plest::template::track_centre + $half_track + [::plest::rule Mn.e] - 1e-6} {
        error "a lane reaches the track's space"
    }

    set result {}
    foreach {key bottom top} [list \
            low_row $low [expr {$low + $size}] \
            middle_row $middle [expr {$middle + $size}] \
            high_row $high [expr {$high + $size}] \
            under_row $under [expr {$under + $size}] \
            under_bar $bar_bottom $bar_top \
            lane_k $k_bottom [expr {$k_bottom + $lane}] \
            lane_m $m_bottom [expr {$m_bottom + $lane}]] {
        dict set result $key [list [::plest::snap $bottom] [::plest::snap $top]]
    }
    return $result
}

# Look up one level's {bottom top}
proc ::plest::high::level {name} {
    set levels [levels]
    if {![dict exists $levels $name]} {
        error "no high-row level $name"
    }
    return [dict get $levels $name]
}

# Split each device's width into the drawn number of fingers, after
# checking the count against the schematic's ng
proc ::plest::high::fingers {devices counts} {
    set result {}
    dict for {name count} $counts {
        if {![dict exists $devices $name]} {
            error "the schematic has no $name"
        }
        set device [dict get $devices $name]
        if {[dict get $device m] != 1} {
            error "$name has m=[dict get $device m], the layout draws m=1"
        }
        if {[dict get $device ng] != $count} {
            error "$name has ng=[dict get $device ng], the layout draws $count fingers"
        }
        set finger [expr {[dict get $device w] / $count}]
        if {abs($finger - [::plest::snap $finger]) > 1e-6} {
            error "$name finger width $finger um is off the 5 nm grid"
        }
        dict set result $name [lrepeat $count [::plest::snap $finger]]
    }
    dict for {name device} $devices {
        if {![dict exists $result $name]} {
            error "the layout draws no $name"
        }
    }
    return $result
}

# Draw Metal1 along a row from x1 to x2
proc ::plest::high::row_wire {row x1 x2} {
    lassign [level $row] bottom top
    set half [expr {$::plest::template::contact_size / 2.0}]
    ::plest::paint metal1 [expr {min($x1, $x2) - $half}] $bottom [expr {max($x1, $x2) + $half}] $top
}

# Draw a poly contact centred in a row at x
proc ::plest::high::row_contact {row x} {
    lassign [level $row] bottom top
    ::plest::poly_contact $x [expr {($bottom + $top) / 2.0}]
}

# Run a gate's poly to a row, a contact pad wide, and contact it there
proc ::plest::high::gate_contact {strip index row} {
    lassign [level $row] bottom top
    lassign [gate_record $strip $index] - - left right gate_bottom gate_top
    set x [gate $strip $index]
    set half [expr {min($right - $left, $::plest::template::contact_size + 2 * [::plest::rule Cnt.d]) / 2.0}]
    set y [expr {($bottom + $top) / 2.0}]
    if {$y > $gate_top} {
        ::plest::paint poly [expr {$x - $half}] $gate_top [expr {$x + $half}] $y
    } else {
        ::plest::paint poly [expr {$x - $half}] $y [expr {$x + $half}] $gate_bottom
    }
    row_contact $row $x
}

# Join gates first..last of a strip with poly at a contact row's pad
# height, clear of the diffusion (Gat.d)
proc ::plest::high::gate_bar {strip first last row} {
    lassign [level $row] bottom top
    set pad [::plest::rule Cnt.d]
    set low [expr {$bottom - $pad}]
    set high [expr {$top + $pad}]
    set window [window]
    if {$low < [dict get $window n_top] + [::plest::rule Gat.d] - 1e-6 && $high > [dict get $window n_bottom]
            || $high > [dict get $window p_bottom] - [::plest::rule Gat.d] + 1e-6 && $low < [dict get $window p_top]} {
        error "a poly bar in $row comes near the diffusion"
    }
    lassign [gate_record $strip $first] - - left
    lassign [gate_record $strip $last] - - - right
    ::plest::paint poly $left $low $right $high
    for {set index $first} {$index <= $last} {incr index} {
        gate_to $strip $index [expr {($low + $high) / 2.0}]
    }
}

# Draw poly under an nMOS strip from x1 to x2 and run the listed gates
# down to it
proc ::plest::high::under_bar {strip x1 x2 indices} {
    lassign [level under_bar] bottom top
    ::plest::paint poly $x1 $bottom $x2 $top
    foreach index $indices {
        gate_to $strip $index $bottom
    }
}

# Run a column's Metal1 into a row
proc ::plest::high::column_to_row {strip index row} {
    lassign [level $row] bottom top
    lassign [column_record $strip $index] - - low high
    if {$top > $high} {
        column_to $strip $index $top
    } else {
        column_to $strip $index $bottom
    }
}

# Run a column's Metal1 to the rail of its strip
proc ::plest::high::column_to_rail {strip index} {
    lassign [column_record $strip $index] - - low
    if {$low > $::plest::template::track_centre} {
        column_to $strip $index $::plest::template::row_height
    } else {
        column_to $strip $index 0
    }
}

# Run an nMOS gate's poly straight up to the pMOS gate above it, at the
# shorter gate's length so that neither diffusion is touched
proc ::plest::high::gate_across {n_strip n_index p_strip p_index} {
    lassign [gate_record $n_strip $n_index] - - left right - top
    lassign [gate_record $p_strip $p_index] - - p_left p_right bottom
    if {abs(($left + $right) - ($p_left + $p_right)) > 1e-6} {
        error "gates at [gate $n_strip $n_index] and [gate $p_strip $p_index] do not line up"
    }
    set half [expr {min($right - $left, $p_right - $p_left) / 2.0}]
    set x [expr {($left + $right) / 2.0}]
    ::plest::paint poly [expr {$x - $half}] $top [expr {$x + $half}] $bottom
}

# Draw a Via1 in a lane at x, a via side long and one lane high. Magic
# centres the cut, which leaves enough Metal past it along the lane (V1.c1).
proc ::plest::high::lane_via {lane x} {
    lassign [level $lane] bottom top
    set half [expr {$::plest::via_side / 2.0}]
    ::plest::paint via1 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
}

# Draw Metal2 along a lane from x1 to x2
proc ::plest::high::lane_wire {lane x1 x2} {
    lassign [level $lane] bottom top
    set half [expr {$::plest::via_side / 2.0}]
    ::plest::paint metal2 [expr {min($x1, $x2) - $half}] $bottom [expr {max($x1, $x2) + $half}] $top
}

# Join a column to a lane with a Via1, running its Metal1 there
proc ::plest::high::column_via {strip index lane} {
    lassign [level $lane] bottom top
    lassign [column_record $strip $index] - x low high
    column_to $strip $index $top
    column_to $strip $index $bottom
    lane_via $lane $x
}

# Join the track to Metal1 at x with one Via1 area inside it, whose Metal1
# keeps to the via area so that rows above and below stay clear
proc ::plest::high::track_via {x} {
    lassign [::plest::track_span] bottom top
    set half [expr {$::plest::via_side / 2.0}]
    ::plest::via via1 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
    return [list $bottom $top]
}

# Join a contact to a via above it with Metal1 a via side wide, so that
# no notch is left (M1.b), grown at the top to the least Metal1 area (M1.d)
proc ::plest::high::via_riser {x y1 y2} {
    set side $::plest::via_side
    set least [expr {[::plest::rule M1.d] / $side + 0.01}]
    set y2 [expr {max($y2, $y1 + $least)}]
    ::plest::paint metal1 [expr {$x - $side / 2.0}] $y1 [expr {$x + $side / 2.0}] $y2
}

# Record a signal pin as a bar over a column from y1 to y2
proc ::plest::high::pin_bar {name strip index y1 y2 direction} {
    variable pin_half
    set x [column $strip $index]
    ::plest::paint metal1 [expr {$x - $pin_half}] $y1 [expr {$x + $pin_half}] $y2
    ::plest::pin $name [expr {$x - $pin_half}] $y1 [expr {$x + $pin_half}] $y2 $direction signal
}
