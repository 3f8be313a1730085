# plest_tap_1 layout
source [file join [file dirname [file normalize [info script]]] .. .. layout plest.tcl]

plest::generate plest_tap_1 {
    set width [plest::begin plest_tap_1 2]
    plest::nwell
    plest::rails
    plest::ties

    set well [plest::template::row core nwell_bottom]
    set height $plest::template::row_height
    set size $plest::template::contact_size
    set enclosure [plest::rule Cnt.c]
    set pitch [expr {$size + [plest::rule Cnt.b]}]
    set centre [expr {$width / 2.0}]
    set metal [expr {$size / 2.0 + [plest::rule M1.c1]}]

    # Keep both tie columns clear of the widest kit pSD band past a side
    # edge (pSD.d1), and leave this cell without a band of its own
    set left [expr {$plest::template::psd_kit_overhang + [plest::rule pSD.d1]}]
    set right [expr {$width - $left}]

    # Start each column's contacts one contact space from the strip's (Cnt.b)
    set gap $width
    for {set x $plest::template::contact_offset} {$x < $width} {set x [expr {$x + $plest::template::contact_pitch}]} {
        set gap [expr {min($gap, max($centre - $size / 2.0 - $x - $size, $x - $centre - $size / 2.0))}]
    }
    set rise [expr {sqrt(max(0.0, [plest::rule Cnt.b] ** 2 - max(0.0, $gap) ** 2))}]
    set first [expr {ceil(($size / 2.0 + $rise) / 0.005 - 1e-6) * 0.005}]

    # Grow the substrate tie up to the NWell (NW.f) and below the pSD band (pSD.b)
    set limit [expr {min($well - [plest::rule NW.f], \
        $plest::template::psd_bottom - [plest::rule pSD.b] - [plest::rule magic.psd_tie])}]
    set rows {}
    for {set y $first} {$y + $size + $enclosure <= $limit + 1e-6} {set y [expr {$y + $pitch}]} {
        lappend rows [plest::snap $y]
    }
    set top [expr {[lindex $rows end] + $size + $enclosure}]
    plest::paint psubdiff $left 0 $right $top
    foreach y $rows {
        plest::paint psc [expr {$centre - $size / 2.0}] $y [expr {$centre + $size / 2.0}] [expr {$y + $size}]
    }
    plest::paint metal1 [expr {$centre - $metal}] 0 [expr {$centre + $metal}] [expr {$top - $enclosure}]

    # Grow the NWell tie down to the NWell edge (NW.e)
    set limit [expr {$well + [plest::rule NW.e]}]
    set rows {}
    for {set y [expr {$height - $first - $size}]} {$y - $enclosure >= $limit - 1e-6} {set y [expr {$y - $pitch}]} {
        lappend rows [plest::snap $y]
    }
    set bottom [expr {[lindex $rows end] - $enclosure}]
    plest::paint nsubdiff $left $bottom $right $height
    foreach y $rows {
        plest::paint nsc [expr {$centre - $size / 2.0}] $y [expr {$centre + $size / 2.0}] [expr {$y + $size}]
    }
    plest::paint metal1 [expr {$centre - $metal}] [expr {$bottom + $enclosure}] [expr {$centre + $metal}] $height
}
