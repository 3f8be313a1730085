# Vias and the track's via stack

namespace eval ::plest {
    # A via drawn smaller than Magic's contact area writes no cut to GDS, so
    # every via area is drawn at least this large
    variable via_least 0.29
    variable via_side 0.30
}

# Kit rules in um (SG13G2 Layout Rules, Section 5): cut size and space,
# metal around a cut and past it in one direction, and wide Metal4 space
dict set ::plest::rules via.a 0.19
dict set ::plest::rules via.b 0.22
dict set ::plest::rules via.c 0.005
dict set ::plest::rules via.endcap 0.05
dict set ::plest::rules M4.e 0.24

# Draw a Via1, Via2 or Via3 area; Magic fills it with cuts on the kit's grid
proc ::plest::via {type x1 y1 x2 y2} {
    variable via_least
    if {$type ni {via1 via2 via3}} {
        error "no via type $type"
    }
    if {$x2 - $x1 < $via_least - 1e-6 || $y2 - $y1 < $via_least - 1e-6} {
        error "$type [snap $x1] [snap $y1] [snap $x2] [snap $y2] is smaller than $via_least um"
    }
    paint $type $x1 $y1 $x2 $y2
}

# Return the length of a via area that holds a row of cuts
proc ::plest::via_length {cuts} {
    if {![string is integer -strict $cuts] || $cuts < 1} {
        error "a via row of $cuts cuts"
    }
    set length [expr {$cuts * [rule via.a] + ($cuts - 1) * [rule via.b] + 2 * [rule via.c]}]
    return [snap [expr {max($length, $::plest::via_side)}]]
}

# Return the bottom and top of a via area centred in the Metal2 track
proc ::plest::track_span {} {
    variable via_side
    set centre $template::track_centre
    set half [expr {$via_side / 2.0}]
    if {$half + [rule via.endcap] > $template::track_width / 2.0 + 1e-6} {
        error "a $via_side um via does not fit the track with its endcap"
    }
    return [list [snap [expr {$centre - $half}]] [snap [expr {$centre + $half}]]]
}

# Join a Metal1 column centred at x to the track with one Via1, with Metal1
# past the via above and below
proc ::plest::track_via {x} {
    variable via_side
    lassign [track_span] bottom top
    set half [expr {$via_side / 2.0}]
    set endcap [rule via.endcap]
    paint metal1 [expr {$x - $half}] [expr {$bottom - $endcap}] [expr {$x + $half}] [expr {$top + $endcap}]
    via via1 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
}

# Lift the track to a Metal4 landing {lx1 ly1 lx2 ly2}: Via2 across x1..x2
# and Via3 across x3..x4, joined by Metal3. The landing becomes a second
# shape of the track's pin.
proc ::plest::via_stack {x1 x2 x3 x4 landing} {
    variable kind
    variable cell
    variable width
    set name [template::row $kind track]
    if {$name eq ""} {
        error "$kind rows carry no track"
    }
    if {$x3 < $x2 - 1e-6} {
        error "Via3 from $x3 overlaps Via2 up to $x2"
    }
    lassign [track_span] bottom top
    lassign $landing lx1 ly1 lx2 ly2
    if {$lx1 > $x3 + 1e-6 || $lx2 < $x4 - 1e-6 || $ly1 > $bottom + 1e-6 || $ly2 < $top - 1e-6} {
        error "landing $landing does not cover Via3"
    }

    # Keep half of the wide Metal4 space from every edge, for a flipped neighbour
    set margin [expr {[rule M4.e] / 2.0}]
    if {$lx1 < $margin - 1e-6 || $lx2 > $width - $margin + 1e-6
            || $ly1 < $margin - 1e-6 || $ly2 > $template::row_height - $margin + 1e-6} {
        error "landing $landing is closer than $margin to a cell edge"
    }

    # Draw the cuts, Metal3 across both and the landing
    set endcap [rule via.endcap]
    via via2 $x1 $bottom $x2 $top
    via via3 $x3 $bottom $x4 $top
    paint metal3 [expr {$x1 - $endcap}] $bottom [expr {$x4 + $endcap}] $top
    paint metal4 $lx1 $ly1 $lx2 $ly2

    # Label the landing under the pin index that label_pins gives the track,
    # which follows the schematic's port order
    set ports [schematic_ports $cell]
    set index [lsearch -exact $ports $name]
    if {$index < 0} {
        error "$cell: the schematic has no port $name for the landing"
    }
    magic::box [snap $lx1] [snap $ly1] [snap $lx2] [snap $ly2]
    magic::label $name c metal4
    magic::port make [expr {$index + 1}]
    magic::port class inout
    magic::port use power
    magic::port shape abutment
}
