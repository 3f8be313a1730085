# plest_lsdn12_1 layout
source [file join [file dirname [file normalize [info script]]] .. .. layout plest.tcl]

plest::generate plest_lsdn12_1 {
    set devices [plest::schematic_devices plest_lsdn12_1]
    set input_n [plest::schematic_device $devices sg13_hv_nmos inverted A]
    set input_p [plest::schematic_device $devices sg13_hv_pmos inverted A]
    set output_n [plest::schematic_device $devices sg13_lv_nmos Y inverted]
    set output_p [plest::schematic_device $devices sg13_lv_pmos Y inverted]

    set width [plest::begin plest_lsdn12_1 13]
    set height $plest::template::row_height
    set well [plest::template::row core nwell_bottom]
    set half [expr {$plest::template::contact_size / 2.0}]
    set metal [expr {$half + [plest::rule M1.c1]}]
    set pad [expr {$half + [plest::rule Cnt.d]}]
    set thick [plest::rule TGO.a]

    # Fit the thick pair inside the island, with the thick well spacings
    # (NW.d1, NW.c1) between them
    set inset [plest::thick_oxide_inset]
    set low [expr {$inset + $thick}]
    set high [expr {$height - $inset - $thick}]
    set window [expr {$high - $low - [plest::rule NW.d1] - [plest::rule NW.c1]}]
    set least [expr {$plest::template::contact_size + 2 * [plest::rule Cnt.c]}]
    lassign [plest::split_width [dict get $input_n w] [expr {$window - $least}] [dict get $input_n ng]] n_fingers n_width
    lassign [plest::split_width [dict get $input_p w] [expr {$window - $n_width}] [dict get $input_p ng]] p_fingers p_width
    set well_edge [expr {max($well, $low + $n_width + [plest::rule NW.d1])}]

    # Place the thick pair with their first gates aligned
    set input_left [expr {$inset + $thick}]
    set nmos [plest::mos hvnmos $input_left $low $n_width [dict get $input_n l] $n_fingers]
    set pmos [plest::mos hvpmos $input_left [expr {$well_edge + [plest::rule NW.c1]}] $p_width [dict get $input_p l] $p_fingers]
    set thick_right [expr {max([dict get $nmos right], [dict get $pmos right]) + $thick}]
    plest::thick_oxide [expr {$input_left - $thick}] [expr {$low - $thick}] $thick_right [expr {[dict get $pmos top] + $thick}]

    # Raise the NWell over the thick pair only, keeping the kit's edge at
    # both sides; the left tab is one NW.a wide
    set tab [expr {-$plest::template::nwell_overhang + [plest::rule NW.a]}]
    set reach [expr {hypot($input_left - $tab, $well - [dict get $nmos top])}]
    if {$well_edge > $well && $reach < [plest::rule NW.d1] - 1e-6} {
        error "NWell tab is $reach from the thick nMOS (NW.d1)"
    }
    plest::nwell [expr {$well_edge > $well ? [list [list $tab $thick_right $well_edge]] : {}}]
    plest::psd_band
    plest::rails
    plest::ties

    # Place the output inverter beyond the ThickGateOx (TGO.b), its nMOS
    # clear of the tie's pSD (pSD.j) and its pMOS inside the band (pSD.i)
    set output_left [expr {$thick_right + [plest::rule TGO.b]}]
    set n_low [expr {$plest::template::tie_half_height + [plest::rule magic.psd_tie] + [plest::rule pSD.j]}]
    set n_high [expr {$well - [plest::rule NW.d]}]
    set p_low [expr {$well + [plest::rule NW.c]}]
    set p_high [expr {$plest::template::psd_top - [plest::rule pSD.i]}]
    lassign [plest::split_width [dict get $output_n w] [expr {$n_high - $n_low}]] on_fingers on_width
    lassign [plest::split_width [dict get $output_p w] [expr {$p_high - $p_low}]] op_fingers op_width
    if {$on_fingers != 1 || $op_fingers != 1} {
        error "the output inverter is drawn with one finger each"
    }
    set out_n [plest::mos nmos $output_left [expr {$n_high - $on_width}] $on_width [dict get $output_n l]]
    set out_p [plest::mos pmos $output_left $p_low $op_width [dict get $output_p l]]
    if {[dict get $out_n right] > $width - [plest::rule Act.b]} {
        error "output inverter ends at [dict get $out_n right], too near the side edge"
    }

    # Find one height between both pairs for the gate contacts (Cnt.e)
    set middle [plest::snap [expr {([dict get $nmos top] + [dict get $pmos bottom]) / 2.0}]]
    set clear [expr {[plest::rule Cnt.e] + $half}]
    if {$middle < [dict get $out_n top] + $clear || $middle > [dict get $out_p bottom] - $clear} {
        error "output gate contact at $middle is too near the output devices (Cnt.e)"
    }

    # Join the thick gates (A): each device's gates, then the first gates
    lassign [lindex [dict get $nmos gates] 0] first_left n_first_right
    lassign [lindex [dict get $pmos gates] 0] - p_first_right
    set bar [plest::rule Gat.d]
    if {$n_fingers > 1} {
        set y [expr {[dict get $nmos top] + $bar}]
        plest::paint poly $first_left $y [lindex [dict get $nmos gates] end 1] [expr {$y + $least}]
    }
    if {$p_fingers > 1} {
        set y [expr {[dict get $pmos bottom] - $bar}]
        plest::paint poly $first_left [expr {$y - $least}] [lindex [dict get $pmos gates] end 1] $y
    }
    plest::paint poly $first_left [dict get $nmos top] [expr {min($n_first_right, $p_first_right)}] [dict get $pmos bottom]

    # Contact A left of the first gate, with a pin wide enough for a via
    set a_column [lindex [dict get $nmos columns] 0]
    plest::poly_contact $a_column $middle
    plest::paint poly [expr {$a_column - $pad}] [expr {$middle - $pad}] $first_left [expr {$middle + $pad}]
    set pin_half 0.27
    set a_pin [list [expr {$a_column - $metal}] [expr {$middle - $pin_half}] [expr {$first_left + 0.20}] [expr {$middle + $pin_half}]]
    plest::paint metal1 {*}$a_pin
    plest::pin A {*}$a_pin input signal

    # Wire the thick pair: sources to the rails, drains to the middle
    set drains {}
    foreach {device rail} [list $nmos 0 $pmos $height] {
        set index 0
        foreach column [dict get $device columns] {
            if {$index % 2 == 0 && $rail == 0} {
                plest::paint metal1 [expr {$column - $metal}] 0 [expr {$column + $metal}] [dict get $device contact_top]
            } elseif {$index % 2 == 0} {
                plest::paint metal1 [expr {$column - $metal}] [dict get $device contact_bottom] [expr {$column + $metal}] $height
            } elseif {$rail == 0} {
                plest::paint metal1 [expr {$column - $metal}] [dict get $device contact_bottom] [expr {$column + $metal}] [expr {$middle + $half}]
                lappend drains $column
            } else {
                plest::paint metal1 [expr {$column - $metal}] [expr {$middle - $half}] [expr {$column + $metal}] [dict get $device contact_top]
                lappend drains $column
            }
            incr index
        }
    }

    # Contact the output gates below the output source column, on the inverted bar
    lassign [dict get $out_n columns] source_column y_column
    lassign [lindex [dict get $out_n gates] 0] out_gate_left out_gate_right
    plest::poly_contact $source_column $middle
    plest::paint poly [expr {$source_column - $pad}] [expr {$middle - $pad}] $out_gate_right [expr {$middle + $pad}]
    plest::paint poly $out_gate_left [dict get $out_n top] $out_gate_right [dict get $out_p bottom]
    plest::paint metal1 [expr {[tcl::mathfunc::min {*}$drains] - $metal}] [expr {$middle - $half}] [expr {$source_column + $metal}] [expr {$middle + $half}]

    # Wire the output inverter: sources to the rails, drains to Y
    plest::paint metal1 [expr {$source_column - $metal}] 0 [expr {$source_column + $metal}] [dict get $out_n contact_top]
    plest::paint metal1 [expr {$source_column - $metal}] [dict get $out_p contact_bottom] [expr {$source_column + $metal}] $height
    set y_pin [list [expr {$y_column - $metal}] [dict get $out_n contact_bottom] [expr {$y_column + $metal}] [dict get $out_p contact_top]]
    plest::paint metal1 {*}$y_pin
    plest::pin Y {*}$y_pin output signal
}
