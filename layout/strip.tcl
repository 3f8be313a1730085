# Transistor strips shared by every row

# Let cell generators call column and gate by their short names
namespace eval ::plest::strip {
    namespace export column gate
}

# Kit rules in um (SG13G2 Layout Rules, Section 5) that the strips and
# both rows' channels use: poly width, Metal1 area, Metal1 around a Via1
# cut, and Metal2 space to a line wider than 0.39 um
dict set ::plest::rules Gat.a 0.13
dict set ::plest::rules M1.d 0.09
dict set ::plest::rules V1.c 0.01
dict set ::plest::rules Mn.e 0.24

# Return the columns of a strip from first, alternating between two nets,
# around the given number of fingers of one device
proc ::plest::strip::alternate {device count first second} {
    set items [list $first]
    for {set finger 0} {$finger < $count} {incr finger} {
        lappend items $device [expr {$finger % 2 ? $first : $second}]
    }
    return $items
}

# Join strip item lists that share their end columns
proc ::plest::strip::chain {args} {
    set items {}
    foreach part $args {
        if {$part eq ""} {
            continue
        }
        if {$items eq ""} {
            set items $part
        } elseif {[lindex $items end] ne [lindex $part 0]} {
            error "strip part from [lindex $part 0] does not continue column [lindex $items end]"
        } else {
            lappend items {*}[lrange $part 1 end]
        }
    }
    return $items
}

# Draw one strip of devices on a shared diffusion, its first column centred
# at x. Items alternate column nets and device names; a column net may carry
# a contact height, NET/HEIGHT, for a column kept short. nMOS sit on the
# window's bottom, pMOS hang from its top. Where a finger is narrower than
# its neighbour, its gate moves off the shared column so that its poly
# clears the wider diffusion (Gat.d). Returns the columns {net x
# metal_bottom metal_top} and gates {device net left right bottom top};
# with draw 0 it only places them. The row passes its device window
# (n_bottom n_top p_bottom p_top), and a strip may keep a larger
# contact-to-gate distance than Cnt.f.
proc ::plest::strip::place {kind x items devices widths draw window {gap {}}} {
    upvar 1 $widths left_widths
    set spare $left_widths
    set layers [dict get $::plest::device_layers $kind]
    set diffusion [dict get $layers diffusion]
    set contact [dict get $layers contact]
    set gate [dict get $layers gate]
    set size $::plest::template::contact_size
    set enclosure [::plest::rule Cnt.c]
    set to_gate [::plest::gate_gap $gap]
    set endcap [::plest::rule Gat.c]
    set metal_endcap [::plest::rule M1.c1]
    set reach [expr {$size / 2.0 + $enclosure}]
    set step [expr {max(0.0, [::plest::rule Gat.d] - ($to_gate + $size / 2.0 - $reach))}]
    set model [dict get {nmos sg13_lv_nmos pmos sg13_lv_pmos hvnmos sg13_hv_nmos hvpmos sg13_hv_pmos} $kind]
    set lower [expr {$kind in {nmos hvnmos}}]
    if {[llength $items] % 2 != 1} {
        error "strip $items does not end on a column"
    }

    # Take each finger's width and check its terminals against its columns
    set fingers {}
    set specs {}
    foreach {column name} [concat $items [list {}]] {
        lappend specs [split $column /]
        if {$name eq ""} {
            break
        }
        set device [dict get $devices $name]
        if {[dict get $device model] ne $model} {
            error "$name is [dict get $device model], drawn in a $kind strip"
        }
        set finger [lindex [dict get $spare $name] 0]
        dict set spare $name [lrange [dict get $spare $name] 1 end]
        if {$finger eq ""} {
            error "$name is drawn more often than it was split"
        }
        lassign [dict get $device nets] drain gate_net source
        lappend fingers [list $name $gate_net $finger $drain $source [dict get $device l]]
    }
    set index 0
    foreach record $fingers {
        lassign $record name - - drain source
        set pair [list [lindex $specs $index 0] [lindex $specs [expr {$index + 1}] 0]]
        if {[lsort $pair] ne [lsort [list $drain $source]]} {
            error "$name joins $drain and $source, drawn between [join $pair { and }]"
        }
        incr index
    }

    # Place columns and gates from left to right
    set columns {}
    set gates {}
    set centre $x
    set index 0
    foreach spec $specs {
        lassign $spec net height
        set before [lindex $fingers [expr {$index - 1}] 2]
        set after [lindex $fingers $index 2]
        if {$index > 0 && $after ne "" && $before < $after - 1e-6} {
            set centre [expr {$centre + $step}]
        }
        lappend columns [list $net [::plest::snap $centre] $height]
        if {$after eq ""} {
            break
        }
        set left [expr {$centre + $size / 2.0 + $to_gate}]
        if {$index > 0 && $before > $after + 1e-6} {
            set left [expr {$left + $step}]
        }
        lassign [lindex $fingers $index] name gate_net finger - - length
        set right [expr {$left + $length}]
        lappend gates [list $name $gate_net [::plest::snap $left] [::plest::snap $right] $finger]
        set centre [expr {$right + $to_gate + $size / 2.0}]
        incr index
    }

    # Give each finger its window height
    set placed {}
    foreach record $gates {
        lassign $record name gate_net left right finger
        if {$lower} {
            set bottom [dict get $window n_bottom]
            set top [expr {$bottom + $finger}]
            if {$top > [dict get $window n_top] + 1e-6} {
                error "$name finger of $finger um leaves the nMOS window"
            }
        } else {
            set top [dict get $window p_top]
            set bottom [expr {$top - $finger}]
            if {$bottom < [dict get $window p_bottom] - 1e-6} {
                error "$name finger of $finger um leaves the pMOS window"
            }
        }
        lappend placed [list $name $gate_net $left $right [::plest::snap $bottom] [::plest::snap $top]]
    }

    # Contact each column over its tallest neighbour, or its given height
    set result_columns {}
    set index 0
    foreach record $columns {
        lassign $record net centre height
        set tallest 0.0
        foreach neighbour [list [expr {$index - 1}] $index] {
            if {$neighbour >= 0 && $neighbour < [llength $placed]} {
                lassign [lindex $placed $neighbour] - - - - bottom top
                set tallest [expr {max($tallest, $top - $bottom)}]
            }
        }
        if {$height eq ""} {
            set height $tallest
        } elseif {$height > $tallest + 1e-6} {
            error "column $net at $centre: contacts $height um on $tallest um of diffusion"
        }
        if {$lower} {
            set low [expr {[dict get $window n_bottom] + $enclosure}]
            set high [expr {[dict get $window n_bottom] + $height - $enclosure}]
        } else {
            set low [expr {[dict get $window p_top] - $height + $enclosure}]
            set high [expr {[dict get $window p_top] - $enclosure}]
        }
        if {$high - $low < $size - 1e-6} {
            error "column $net at $centre: no room for a contact"
        }
        lappend result_columns [list $net $centre [::plest::snap [expr {$low - $metal_endcap}]] \
            [::plest::snap [expr {$high + $metal_endcap}]] $low $high]
        incr index
    }
    set left_widths $spare
    if {!$draw} {
        return [dict create columns [lmap record $result_columns {lrange $record 0 3}] gates $placed]
    }

    # Paint each finger's diffusion, gate and gate ends
    set index 0
    foreach record $placed {
        lassign $record name gate_net left right bottom top
        set column_left [lindex $result_columns $index 1]
        set column_right [lindex $result_columns [expr {$index + 1}] 1]
        ::plest::paint $diffusion [expr {$column_left - $reach}] $bottom [expr {$column_right + $reach}] $top
        ::plest::paint $gate $left $bottom $right $top
        ::plest::paint poly $left [expr {$bottom - $endcap}] $right $bottom
        ::plest::paint poly $left $top $right [expr {$top + $endcap}]
        incr index
    }

    # Paint each column's contacts and Metal1
    set half [expr {$size / 2.0}]
    set result {}
    foreach record $result_columns {
        lassign $record net centre metal_low metal_high low high
        ::plest::paint $contact [expr {$centre - $half}] $low [expr {$centre + $half}] $high
        ::plest::paint metal1 [expr {$centre - $half}] $metal_low [expr {$centre + $half}] $metal_high
        lappend result [list $net $centre $metal_low $metal_high]
    }
    return [dict create columns $result gates $placed]
}

# Return the offset of a strip's gate from its first column, leaving the
# widths for the strip's own drawing
proc ::plest::strip::gate_offset {kind items devices widths index window} {
    upvar 1 $widths left_widths
    set copy $left_widths
    set strip [place $kind 0.0 $items $devices copy 0 $window]
    return [gate $strip $index]
}

# Return the x of a strip's column
proc ::plest::strip::column {strip index} {
    set record [lindex [dict get $strip columns] $index]
    if {$record eq ""} {
        error "no column $index"
    }
    return [lindex $record 1]
}

# Return the record of a strip's column
proc ::plest::strip::column_record {strip index} {
    return [lindex [dict get $strip columns] $index]
}

# Return the record of a strip's gate
proc ::plest::strip::gate_record {strip index} {
    set record [lindex [dict get $strip gates] $index]
    if {$record eq ""} {
        error "no gate $index"
    }
    return $record
}

# Return the centre x of a strip's gate
proc ::plest::strip::gate {strip index} {
    lassign [gate_record $strip $index] - - left right
    return [::plest::snap [expr {($left + $right) / 2.0}]]
}

# Return the indices of a strip's records (columns or gates) whose first
# item is name
proc ::plest::strip::records {strip kind name} {
    set indices {}
    set index 0
    foreach record [dict get $strip $kind] {
        if {[lindex $record 0] eq $name} {
            lappend indices $index
        }
        incr index
    }
    return $indices
}

# Return the indices of a strip's columns on a net
proc ::plest::strip::columns {strip net} {
    return [records $strip columns $net]
}

# Return the indices of a strip's gates of a device
proc ::plest::strip::gates {strip device} {
    return [records $strip gates $device]
}

# Return the x where a strip's diffusion ends on the right
proc ::plest::strip::right_end {strip} {
    set last [lindex [dict get $strip columns] end 1]
    return [::plest::snap [expr {$last + $::plest::template::contact_size / 2.0 + [::plest::rule Cnt.c]}]]
}

# Extend a gate's poly from its diffusion to height y, at the gate's width
proc ::plest::strip::gate_to {strip index y} {
    lassign [gate_record $strip $index] name net left right bottom top
    if {$y > $top} {
        ::plest::paint poly $left $top $right $y
    } else {
        ::plest::paint poly $left $y $right $bottom
    }
}

# Extend a column's Metal1 to height y
proc ::plest::strip::column_to {strip index y} {
    lassign [column_record $strip $index] net x low high
    set half [expr {$::plest::template::contact_size / 2.0}]
    if {$y > $high} {
        ::plest::paint metal1 [expr {$x - $half}] $low [expr {$x + $half}] $y
    } elseif {$y < $low} {
        ::plest::paint metal1 [expr {$x - $half}] $y [expr {$x + $half}] $high
    }
}

# Draw a vertical Metal1 wire of contact width at x from y1 to y2
proc ::plest::strip::riser {x y1 y2} {
    set half [expr {$::plest::template::contact_size / 2.0}]
    ::plest::paint metal1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Join an nMOS column to the pMOS column right above it with Metal1
proc ::plest::strip::column_across {n_strip n_index p_strip p_index} {
    lassign [column_record $n_strip $n_index] - x low high
    lassign [column_record $p_strip $p_index] - p_x p_low p_high
    if {abs($x - $p_x) > 1e-6} {
        error "columns at $x and $p_x do not line up"
    }
    riser $x $high $p_low
}

# Draw a poly contact at x y with its Metal1 running up and down
proc ::plest::strip::upright_contact {x y} {
    set half [expr {$::plest::template::contact_size / 2.0}]
    set pad [expr {$half + [::plest::rule Cnt.d]}]
    set metal [expr {$half + [::plest::rule M1.c1]}]
    ::plest::paint poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    ::plest::paint pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    ::plest::paint metal1 [expr {$x - $half}] [expr {$y - $metal}] [expr {$x + $half}] [expr {$y + $metal}]
}

# Return the height of a Metal2 lane: a Via1 cut with the least Metal1
# around it (V1.a, V1.c). A via area this narrow and a via side long still
# gets its cut, centred (a probe on this machine at 50 positions), and the
# Metal past the cut along the lane meets V1.c1.
proc ::plest::strip::lane_height {} {
    return [expr {[::plest::rule via.a] + 2 * [::plest::rule V1.c]}]
}

# Return the centre-to-centre distance of the end columns of two strips
# side by side (Act.b between their diffusions)
proc ::plest::strip::pitch {} {
    return [expr {$::plest::template::contact_size + 2 * [::plest::rule Cnt.c] + [::plest::rule Act.b]}]
}

# Return the distance from a strip's end column to a poly contact beside
# the strip, its pad clear of the diffusion (Gat.d)
proc ::plest::strip::pad_offset {} {
    set size $::plest::template::contact_size
    return [expr {$size / 2.0 + [::plest::rule Cnt.c] + [::plest::rule Gat.d] + $size / 2.0 + [::plest::rule Cnt.d]}]
}

# Return how far a gate's row contact moves off its centre, away from a
# wider finger's diffusion on the column beside it (Cnt.e)
proc ::plest::strip::contact_shift {strip index column} {
    set size $::plest::template::contact_size
    set edge [expr {abs([gate $strip $index] - [column $strip $column])}]
    set need [expr {$size / 2.0 + [::plest::rule Cnt.c] + [::plest::rule Cnt.e] + $size / 2.0}]
    return [::plest::snap [expr {max(0.0, $need - $edge)}]]
}

# Return the distance from a gate to a riser beside its contact row
# contact, shift further out when the contact moved away
proc ::plest::strip::riser_offset {{shift 0}} {
    set size $::plest::template::contact_size
    return [expr {$size / 2.0 + [::plest::rule M1.c1] + [::plest::rule M1.b] + $size / 2.0 + $shift}]
}
