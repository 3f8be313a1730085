# Rails, tie strips, wells and track

# Draw both Metal1 rails and make them the VSS and VDD pins
proc ::plest::rails {} {
    variable width
    set half [expr {$template::rail_width / 2.0}]
    set top $template::row_height
    paint metal1 0 [expr {-$half}] $width $half
    paint metal1 0 [expr {$top - $half}] $width [expr {$top + $half}]
    pin VDD 0 [expr {$top - $half}] $width [expr {$top + $half}] inout power
    pin VSS 0 [expr {-$half}] $width $half inout ground
}

# Draw the substrate tie under VSS and the NWell tie under VDD
proc ::plest::ties {} {
    variable width
    variable kind
    set half $template::tie_half_height
    set top $template::row_height
    set nwell_tie nsubdiff
    set nwell_contact nsc
    if {$kind eq "high"} {
        set nwell_tie hvnsubdiff
        set nwell_contact hvnsc
    }
    paint psubdiff 0 [expr {-$half}] $width $half
    paint $nwell_tie 0 [expr {$top - $half}] $width [expr {$top + $half}]

    # Keep every contact inside the cell, on the shared site grid
    set size $template::contact_size
    set sites [expr {round($width / $template::site_width)}]
    for {set site 0} {$site < $sites} {incr site} {
        set x [expr {$template::contact_offset + $site * $template::contact_pitch}]
        paint psc $x [expr {-$size / 2.0}] [expr {$x + $size}] [expr {$size / 2.0}]
        paint $nwell_contact $x [expr {$top - $size / 2.0}] [expr {$x + $size}] [expr {$top + $size / 2.0}]
    }
}

# Draw the cell's single NWell, with optional {x1 x2 bottom} spans raised
proc ::plest::nwell {{raise {}}} {
    variable width
    variable kind
    set bottom [template::row $kind nwell_bottom]
    set overhang $template::nwell_overhang
    set top $template::nwell_top
    if {$kind eq "high"} {
        set overhang $template::hv_nwell_overhang
        set top $template::hv_nwell_top
    }
    paint nwell [expr {-$overhang}] $bottom [expr {$width + $overhang}] $top
    foreach span $raise {
        lassign $span x1 x2 higher
        if {$x1 < 0 || $x2 > $width || $higher <= $bottom} {
            error "NWell raise $span outside the cell"
        }
        erase nwell $x1 $bottom $x2 $higher
    }
}

# Draw the full-width pSD band over the pMOS region as a mask hint
proc ::plest::psd_band {} {
    variable width
    set overhang $template::psd_overhang
    hint PSD [expr {-$overhang}] $template::psd_bottom [expr {$width + $overhang}] $template::psd_top
}

# Add a ThickGateOx island inside a core cell, clear of every edge
proc ::plest::thick_oxide {x1 y1 x2 y2} {
    variable width
    variable kind
    if {$kind ne "core"} {
        error "thick_oxide is the core rows' island; use thick_oxide_band"
    }
    set inset [thick_oxide_inset]
    if {$x1 < $inset - 1e-6 || $x2 > $width - $inset + 1e-6} {
        error "ThickGateOx $x1..$x2 closer than $inset to a side edge"
    }
    if {$y1 < $inset - 1e-6 || $y2 > $template::row_height - $inset + 1e-6} {
        error "ThickGateOx $y1..$y2 closer than $inset to a rail edge"
    }
    hint THKOX $x1 $y1 $x2 $y2
}

# Return a core island's margin from every cell edge: half of TGO.e toward
# a mirrored or abutted copy, and at least TGO.b past the tie strips
proc ::plest::thick_oxide_inset {} {
    return [expr {max($template::thkox_inset, $template::tie_half_height + [rule TGO.b])}]
}

# Add ThickGateOx across both side edges, as high rows need; by default
# from the VSS margin to past the NWell tie under VDD (TGO.a)
proc ::plest::thick_oxide_band {{y1 {}} {y2 {}}} {
    variable width
    variable kind
    if {$kind ne "high"} {
        error "a ThickGateOx band across the side edges is for high rows"
    }
    if {$y1 eq ""} {
        set y1 $template::thkox_vss_margin
    }
    if {$y2 eq ""} {
        set y2 [expr {$template::row_height + $template::tie_half_height + [rule TGO.a]}]
    }
    if {$y1 < $template::thkox_vss_margin - 1e-6} {
        error "ThickGateOx from $y1, closer than $template::thkox_vss_margin to VSS"
    }
    set overhang $template::thkox_overhang
    hint THKOX [expr {-$overhang}] $y1 [expr {$width + $overhang}] $y2
}

# Draw the Metal2 track across the cell as the row's second supply pin
proc ::plest::track {} {
    variable width
    variable kind
    set name [template::row $kind track]
    if {$name eq ""} {
        error "$kind rows carry no track"
    }
    set half [expr {$template::track_width / 2.0}]
    set centre $template::track_centre
    paint metal2 0 [expr {$centre - $half}] $width [expr {$centre + $half}]
    pin $name 0 [expr {$centre - $half}] $width [expr {$centre + $half}] inout power metal2
}

# Draw a row-end cell's tie columns around x = centre, between left and
# right: a substrate tie up from VSS and an NWell tie down from VDD
proc ::plest::tie_columns {centre left right} {
    variable kind
    set well [template::row $kind nwell_bottom]
    set height $template::row_height
    set size $template::contact_size
    set enclosure [rule Cnt.c]
    set pitch [expr {$size + [rule Cnt.b]}]
    set metal [expr {$size / 2.0 + [rule M1.c1]}]

    # Start each column's contacts one contact space from the strip's (Cnt.b)
    set gap $height
    for {set x $template::contact_offset} {$x < $right + $size} {set x [expr {$x + $template::contact_pitch}]} {
        set gap [expr {min($gap, max($centre - $size / 2.0 - $x - $size, $x - $centre - $size / 2.0))}]
    }
    set rise [expr {sqrt(max(0.0, [rule Cnt.b] ** 2 - max(0.0, $gap) ** 2))}]
    set first [expr {ceil(($size / 2.0 + $rise) / 0.005 - 1e-6) * 0.005}]

    # Grow the substrate tie up to the NWell (NW.f) and below the pSD band (pSD.b)
    set limit [expr {min($well - [rule NW.f], \
        $template::psd_bottom - [rule pSD.b] - [rule magic.psd_tie])}]
    set rows {}
    for {set y $first} {$y + $size + $enclosure <= $limit + 1e-6} {set y [expr {$y + $pitch}]} {
        lappend rows [snap $y]
    }
    set top [expr {[lindex $rows end] + $size + $enclosure}]
    paint psubdiff $left 0 $right $top
    foreach y $rows {
        paint psc [expr {$centre - $size / 2.0}] $y [expr {$centre + $size / 2.0}] [expr {$y + $size}]
    }
    paint metal1 [expr {$centre - $metal}] 0 [expr {$centre + $metal}] [expr {$top - $enclosure}]

    # Grow the NWell tie down to the NWell edge (NW.e)
    set limit [expr {$well + [rule NW.e]}]
    set rows {}
    for {set y [expr {$height - $first - $size}]} {$y - $enclosure >= $limit - 1e-6} {set y [expr {$y - $pitch}]} {
        lappend rows [snap $y]
    }
    set bottom [expr {[lindex $rows end] - $enclosure}]
    paint nsubdiff $left $bottom $right $height
    foreach y $rows {
        paint nsc [expr {$centre - $size / 2.0}] $y [expr {$centre + $size / 2.0}] [expr {$y + $size}]
    }
    paint metal1 [expr {$centre - $metal}] [expr {$bottom + $enclosure}] [expr {$centre + $metal}] $height
}

# Draw a plain cell's frame for its row kind: the NWell, the pSD band, the
# high rows' ThickGateOx band, both rails, the tie strips and any track
proc ::plest::frame {} {
    variable kind
    nwell
    psd_band
    if {$kind eq "high"} {
        thick_oxide_band
    }
    rails
    ties
    if {[template::row $kind track] ne ""} {
        track
    }
}
