# plest_tiehi_1 layout
source [file join [file dirname [file normalize [info script]]] .. .. layout plest.tcl]

plest::generate plest_tiehi_1 {
    set devices [plest::schematic_devices plest_tiehi_1]
    set output [plest::schematic_device $devices sg13_lv_pmos Y LO]
    set feedback [plest::schematic_device $devices sg13_lv_nmos LO Y]

    set width [plest::begin plest_tiehi_1 3]
    plest::nwell
    plest::psd_band
    plest::rails
    plest::ties

    set well [plest::template::row core nwell_bottom]
    set height $plest::template::row_height
    set half [expr {$plest::template::contact_size / 2.0}]
    set metal [expr {$half + [plest::rule M1.c1]}]
    set pad [expr {$half + [plest::rule Cnt.d]}]

    # Centre the Y column on the first Metal2 track
    set left [expr {$plest::template::site_width - [plest::rule Cnt.c] - $half}]

    # Place the feedback nMOS (LO to VSS, gate Y) clear of the tie's pSD (pSD.j)
    set bottom [expr {$plest::template::tie_half_height + [plest::rule magic.psd_tie] + [plest::rule pSD.j]}]
    lassign [plest::split_width [dict get $feedback w] [expr {$well - [plest::rule NW.d] - $bottom}]] fingers finger
    if {$fingers != 1} {
        error "the feedback nMOS is drawn with one finger"
    }
    set lower [plest::mos nmos $left $bottom $finger [dict get $feedback l]]
    lassign [dict get $lower columns] vss_column lo_column
    lassign [lindex [dict get $lower gates] 0] gate_left gate_right

    # Contact its gate (Y) on the left, between the devices (Cnt.e)
    set y_contact [expr {[dict get $lower top] + [plest::rule Cnt.e] + $half}]
    plest::poly_contact $vss_column $y_contact
    plest::paint poly [expr {$vss_column - $pad}] [expr {$y_contact - $pad}] $gate_right [expr {$y_contact + $pad}]
    plest::paint poly $gate_left [dict get $lower top] $gate_right [expr {$y_contact + $pad}]

    # Contact the output gate (LO) on the right, above it (Gat.b)
    set lo_contact [expr {$y_contact + 2 * $pad + [plest::rule Gat.b]}]
    plest::poly_contact $lo_column $lo_contact
    set upper_bottom [expr {max($lo_contact + $half + [plest::rule Cnt.e], $well + [plest::rule NW.c])}]
    plest::paint poly $gate_left [expr {$lo_contact - $pad}] [expr {$lo_column + $pad}] [expr {$lo_contact + $pad}]
    plest::paint poly $gate_left [expr {$lo_contact - $pad}] $gate_right $upper_bottom

    # Place the output pMOS (VDD to Y, gate LO) inside the pSD band (pSD.i)
    set top [expr {$plest::template::psd_top - [plest::rule pSD.i]}]
    lassign [plest::split_width [dict get $output w] [expr {$top - $upper_bottom}]] fingers finger
    if {$fingers != 1} {
        error "the output pMOS is drawn with one finger"
    }
    set upper [plest::mos pmos $left $upper_bottom $finger [dict get $output l]]
    lassign [dict get $upper columns] y_column vdd_column

    # Wire VSS, LO, Y and VDD
    plest::paint metal1 [expr {$vss_column - $metal}] 0 [expr {$vss_column + $metal}] [dict get $lower contact_top]
    plest::paint metal1 [expr {$lo_column - $metal}] [dict get $lower contact_bottom] [expr {$lo_column + $metal}] [expr {$lo_contact + $half}]
    plest::paint metal1 [expr {$y_column - $metal}] [expr {$y_contact - $half}] [expr {$y_column + $metal}] [dict get $upper contact_top]
    plest::paint metal1 [expr {$vdd_column - $metal}] [dict get $upper contact_bottom] [expr {$vdd_column + $metal}] $height
    plest::pin Y [expr {$y_column - $metal}] [expr {$y_contact - $half}] [expr {$y_column + $metal}] [dict get $upper contact_top] output signal
}
