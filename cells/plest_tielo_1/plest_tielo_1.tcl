# plest_tielo_1 layout
source [file join [file dirname [file normalize [info script]]] .. .. layout plest.tcl]

plest::generate plest_tielo_1 {
    set devices [plest::schematic_devices plest_tielo_1]
    set output [plest::schematic_device $devices sg13_lv_nmos Y HI]
    set feedback [plest::schematic_device $devices sg13_lv_pmos HI Y]

    set width [plest::begin plest_tielo_1 4]
    plest::nwell
    plest::psd_band
    plest::rails
    plest::ties

    set well [plest::template::row core nwell_bottom]
    set height $plest::template::row_height
    set half [expr {$plest::template::contact_size / 2.0}]
    set metal [expr {$half + [plest::rule M1.c1]}]
    set pad [expr {$half + [plest::rule Cnt.d]}]

    # Place the output nMOS (Y to VSS, gate HI) as two fingers, since 1 um
    # does not fit between the tie's pSD (pSD.j) and the NWell (NW.d)
    set bottom [expr {$plest::template::tie_half_height + [plest::rule magic.psd_tie] + [plest::rule pSD.j]}]
    lassign [plest::split_width [dict get $output w] [expr {$well - [plest::rule NW.d] - $bottom}] 2] fingers finger
    if {$fingers != 2} {
        error "the output nMOS is drawn with two fingers"
    }

    # Centre the Y column on the second Metal2 track
    set left [expr {2 * $plest::template::site_width - [plest::mos_length [dict get $output l]] + [plest::rule Cnt.c] + $half}]
    set lower [plest::mos nmos $left $bottom $finger [dict get $output l] 2]
    lassign [dict get $lower columns] vss_left y_column vss_right
    lassign [dict get $lower gates] first second

    # Join both gates (HI) and contact them on the left (Cnt.e)
    set hi_contact [expr {[dict get $lower top] + [plest::rule Cnt.e] + $half}]
    plest::poly_contact $vss_left $hi_contact
    plest::paint poly [expr {$vss_left - $pad}] [expr {$hi_contact - $pad}] [lindex $second 1] [expr {$hi_contact + $pad}]
    foreach gate [list $first $second] {
        plest::paint poly [lindex $gate 0] [dict get $lower top] [lindex $gate 1] [expr {$hi_contact + $pad}]
    }

    # Contact the feedback gate (Y) above, over the Y column (Gat.b)
    set y_contact [expr {$hi_contact + 2 * $pad + [plest::rule Gat.b]}]
    plest::poly_contact $y_column $y_contact
    set upper_bottom [expr {max($y_contact + $half + [plest::rule Cnt.e], $well + [plest::rule NW.c])}]

    # Place the feedback pMOS (VDD to HI, gate Y) inside the pSD band (pSD.i)
    set top [expr {$plest::template::psd_top - [plest::rule pSD.i]}]
    lassign [plest::split_width [dict get $feedback w] [expr {$top - $upper_bottom}]] fingers finger
    if {$fingers != 1} {
        error "the feedback pMOS is drawn with one finger"
    }
    set upper [plest::mos pmos $left $upper_bottom $finger [dict get $feedback l]]
    lassign [dict get $upper columns] hi_column vdd_column
    lassign [lindex [dict get $upper gates] 0] gate_left gate_right
    plest::paint poly $gate_left [expr {$y_contact - $pad}] [expr {$y_column + $pad}] [expr {$y_contact + $pad}]
    plest::paint poly $gate_left [expr {$y_contact - $pad}] $gate_right $upper_bottom

    # Wire VSS, Y, HI and VDD
    foreach column [list $vss_left $vss_right] {
        plest::paint metal1 [expr {$column - $metal}] 0 [expr {$column + $metal}] [dict get $lower contact_top]
    }
    plest::paint metal1 [expr {$y_column - $metal}] [dict get $lower contact_bottom] [expr {$y_column + $metal}] [expr {$y_contact + $half}]
    plest::paint metal1 [expr {$hi_column - $metal}] [expr {$hi_contact - $half}] [expr {$hi_column + $metal}] [dict get $upper contact_top]
    plest::paint metal1 [expr {$vdd_column - $metal}] [dict get $upper contact_bottom] [expr {$vdd_column + $metal}] $height
    plest::pin Y [expr {$y_column - $metal}] [dict get $lower contact_bottom] [expr {$y_column + $metal}] [expr {$y_contact + $half}] output signal
}
