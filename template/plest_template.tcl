# PLEST row template

namespace eval ::plest::template {
    # Site, the kit's CoreSite size under three names
    variable site_width 0.48
    variable row_height 3.78
    variable rows {
        core   {site plest_site        track {}    nwell_bottom 1.75}
        high   {site plest_hv_site     track VDDL  nwell_bottom 1.95}
        ladder {site plest_ladder_site track VBIAS nwell_bottom 1.75}
    }

    # Rails, Metal1 centred on the bottom and top edges
    variable rail_width 0.44

    # Metal2 track of high and ladder rows
    variable track_width 0.40
    variable track_centre 1.89

    # Tie strips, full width, one contact per site
    variable tie_half_height 0.15
    variable contact_size 0.16
    variable contact_offset 0.16
    variable contact_pitch 0.48

    # NWell
    variable nwell_top 4.17
    variable nwell_overhang 0.24

    # pSD band over the pMOS region
    variable psd_bottom 1.76
    variable psd_top 3.60
    variable psd_overhang 0.07
    variable psd_kit_overhang 0.16
    variable psd_edge_clearance 0.65

    # ThickGateOx margins: inside every edge of a core cell, across the side
    # edges of a high cell
    variable thkox_inset 0.43
    variable thkox_overhang 0.27
    variable thkox_vss_margin 0.43

    # High-row device window and NWell
    variable hv_diffusion_bottom 0.77
    variable hv_diffusion_top 3.20
    variable hv_nwell_top 4.55
    variable hv_nwell_overhang 0.62

    # The kit's numbers above are read by template/kit_heights.py from
    # $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds at
    # both side edges of all 84 kit cells one row high (sg13g2_inv_1,
    # sg13g2_nand2_1 and sg13g2_dfrbpq_1 among them), and tests/template.test
    # fails when they change: rows core nwell_bottom (nwell_bottom), nwell_top,
    # nwell_overhang (nwell_overhang_least), psd_bottom, psd_top,
    # psd_kit_overhang (psd_overhang_greatest), tie_half_height
    # (substrate_tie_bottom, nwell_tie_top), rail_width (vss_rail_bottom,
    # vdd_rail_top) and contact_offset.
    #
    # The core NWell edge is 1.75 um because every kit cell has it there at
    # both side edges. Some kit cells dip lower inside (sg13g2_dfrbpq_1 to
    # 1.74 um, others to 1.595 um), which no neighbour sees.
    #
    # psd_edge_clearance is for a pMOS without the pSD band. Some kit cells
    # (sg13g2_buf_2, sg13g2_decap_4) reach 0.16 um past their edge, so the
    # diffusion needs 0.16 + 0.31 (pSD.b) + 0.18 (Magic's growth) from it.
    #
    # The high-row NWell edge leaves nMOS up to 1.33 um, 0.62 um to the well
    # (NW.d1), and pMOS from 2.57 um (NW.c1). A thick gate needs 0.34 um of
    # ThickGateOx around it (TGO.c), so nMOS starts at 0.77 um, not at the
    # 0.70 um that the diffusion alone (TGO.a) would allow.
    #
    # The NWell tie under VDD lies inside ThickGateOx, where the NWell must
    # enclose it by 0.62 um (NW.e1), so the high-row NWell reaches that far
    # past the tie above the top edge and past both side edges. Abutted
    # high cells share that well, and high rows meet other rows on VSS only.
}

# Kit numbers that the template takes: kit_heights.py key -> value in um
proc ::plest::template::kit_numbers {} {
    variable row_height
    variable rail_width
    variable tie_half_height
    variable contact_offset
    variable nwell_top
    variable nwell_overhang
    variable psd_bottom
    variable psd_top
    variable psd_kit_overhang
    return [dict create \
        nwell_bottom [row core nwell_bottom] \
        nwell_top $nwell_top \
        nwell_overhang_least $nwell_overhang \
        psd_bottom $psd_bottom \
        psd_top $psd_top \
        psd_overhang_greatest $psd_kit_overhang \
        substrate_tie_bottom [expr {-$tie_half_height}] \
        nwell_tie_top [expr {$row_height + $tie_half_height}] \
        vss_rail_bottom [expr {-$rail_width / 2.0}] \
        vdd_rail_top [expr {$row_height + $rail_width / 2.0}] \
        contact_offset $contact_offset]
}

# Compare kit_heights.py output with the template; returns the mismatches
proc ::plest::template::kit_mismatches {report} {
    set found {}
    foreach line [split $report \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set values [lassign $line key]
        if {![regexp {^[a-z_]+$} $key] || [llength $values] == 0} {
            error "unread kit_heights line: $line"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "unread kit_heights line: $line"
            }
        }
        dict set found $key $values
    }

    set mismatches {}
    dict for {key expected} [kit_numbers] {
        if {![dict exists $found $key]} {
            lappend mismatches "$key: kit_heights gave no value"
            continue
        }
        set values [dict get $found $key]
        if {[llength $values] != 1} {
            lappend mismatches "$key: kit cells differ ($values), template $expected"
        } elseif {abs([lindex $values 0] - $expected) > 0.0005} {
            lappend mismatches "$key: kit [lindex $values 0], template $expected"
        }
    }
    return $mismatches
}

# Look up one number of a row kind
proc ::plest::template::row {kind key} {
    variable rows
    if {![dict exists $rows $kind]} {
        error "unknown row kind $kind"
    }
    return [dict get $rows $kind $key]
}

# Judge vss_margin.py output: in a high cell, ThickGateOx starts at least
# thkox_vss_margin above VSS and TGO.b above the thin tie; returns problems
proc ::plest::template::vss_margin_problems {report {space 0.27}} {
    variable thkox_vss_margin
    set problems {}
    set count 0
    foreach line [split $report \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+) thkox_bottom (\S+) thin_activ_top (\S+)$} [string trim $line] -> cell bottom top]
                || ![string is double -strict $bottom] || ![string is double -strict $top]} {
            error "unread vss_margin line: $line"
        }
        incr count
        if {$bottom < $thkox_vss_margin - 0.0005} {
            lappend problems "$cell: ThickGateOx from $bottom um, below $thkox_vss_margin um"
        }
        if {$bottom - $top < $space - 0.0005} {
            lappend problems "$cell: ThickGateOx [format %.3f [expr {$bottom - $top}]] um above the thin tie, below $space um (TGO.b)"
        }
    }
    if {$count == 0} {
        error "vss_margin gave no cell"
    }
    return $problems
}
