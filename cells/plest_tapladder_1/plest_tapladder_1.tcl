# plest_tapladder_1 layout
source [file join [file dirname [file normalize [info script]]] .. .. layout plest.tcl]

# Return a schematic device's size after checking its model and nets
proc schematic_size {devices name model nets} {
    if {![dict exists $devices $name]} {
        error "the schematic has no $name"
    }
    set device [dict get $devices $name]
    if {[dict get $device model] ne $model || [dict get $device nets] ne $nets} {
        error "$name is [dict get $device model] on [dict get $device nets], the layout draws $model on $nets"
    }
    if {[dict get $device m] != 1 || [dict get $device ng] != 1} {
        error "$name has m=[dict get $device m] ng=[dict get $device ng]"
    }
    return [list [dict get $device w] [dict get $device l]]
}

# Return the one size that every named device shares
proc shared_size {devices model list} {
    set sizes {}
    foreach {name nets} $list {
        lappend sizes [schematic_size $devices $name $model $nets]
    }
    if {[llength [lsort -unique $sizes]] != 1} {
        error "[dict keys $list] differ in size ($sizes), the layout draws one strip"
    }
    return [lindex $sizes 0]
}

plest::generate plest_tapladder_1 {
    set devices [plest::schematic_devices plest_tapladder_1]
    lassign [shared_size $devices sg13_lv_nmos {
        MN1 {VDD VDD upper1 VSS} MN2 {upper1 VDD upper2 VSS}
        MN3 {upper2 upper2 upper3 VSS} MN4 {upper3 upper2 upper4 VSS}
        MN5 {upper4 upper4 upper5 VSS} MN6 {upper5 upper4 VBIAS VSS}
    }] upper_w upper_l
    lassign [shared_size $devices sg13_lv_pmos {
        MP1 {lower1 lower1 VBIAS VDD} MP2 {lower2 lower2 lower1 VDD}
        MP3 {VSS VSS lower2 VDD}
    }] lower_w lower_l
    lassign [schematic_size $devices MP4 sg13_lv_pmos {VDD VBIAS VDD VDD}] high_w high_l
    lassign [schematic_size $devices MP5 sg13_lv_pmos {VBIAS VSS VBIAS VDD}] low_w low_l

    set width [plest::begin plest_tapladder_1 35 ladder]
    set height $plest::template::row_height
    set well [plest::template::row ladder nwell_bottom]
    set half [expr {$plest::template::contact_size / 2.0}]
    set metal [expr {$half + [plest::rule M1.c1]}]
    set pad [expr {$half + [plest::rule Cnt.d]}]
    set contact_gap [expr {[plest::rule Cnt.e] + $half}]
    set space [plest::rule M1.b]
    plest::nwell
    plest::rails
    plest::ties
    plest::track

    # Tie both wells in the first two sites, as plest_tap_1 does, clear of
    # the widest kit pSD band past the side edge (pSD.d1)
    set tie_left [expr {$plest::template::psd_kit_overhang + [plest::rule pSD.d1]}]
    set tie_right [expr {2 * $plest::template::site_width - $tie_left}]
    plest::tie_columns $plest::template::site_width $tie_left $tie_right

    # Cover the pMOS region right of the ties with the pSD band (pSD.d1)
    set band_left [expr {$tie_right + [plest::rule pSD.d1]}]
    plest::hint PSD $band_left $plest::template::psd_bottom \
        [expr {$width + $plest::template::psd_overhang}] $plest::template::psd_top

    # Device windows: nMOS between the tie's pSD (pSD.j) and the NWell
    # (NW.d), pMOS inside the NWell (NW.c) and the band (pSD.i)
    set n_low [expr {$plest::template::tie_half_height + [plest::rule magic.psd_tie] + [plest::rule pSD.j]}]
    set p_low [expr {$well + [plest::rule NW.c]}]
    set p_high [expr {$plest::template::psd_top - [plest::rule pSD.i]}]
    foreach {name w window} [list upper $upper_w [expr {$well - [plest::rule NW.d] - $n_low}] \
            lower $lower_w [expr {$p_high - $p_low}] MP4 $high_w [expr {$p_high - $p_low}] \
            MP5 $low_w [expr {$p_high - $p_low}]] {
        if {$w > $window + 1e-6} {
            error "$name is $w um wide, its window $window um"
        }
    }

    # Place the upper clamp's six segments as one nMOS strip clear of the
    # tie's pSD (pSD.j); its columns are VDD, upper1 to upper5 and VBIAS
    set left [expr {$tie_right + [plest::rule magic.psd_tie] + [plest::rule pSD.j]}]
    set chain [plest::mos nmos $left $n_low $upper_w $upper_l 6]
    set columns [dict get $chain columns]
    set gates [dict get $chain gates]

    # Join each diode's two gates above the strip and contact them over the
    # column between them; Metal1 takes the contact to the column on the left
    set gate_y [expr {[dict get $chain top] + $contact_gap}]
    foreach pair {0 1 2} {
        set first [lindex $gates [expr {2 * $pair}]]
        set second [lindex $gates [expr {2 * $pair + 1}]]
        set middle [lindex $columns [expr {2 * $pair + 1}]]
        set drain [lindex $columns [expr {2 * $pair}]]
        plest::paint poly [lindex $first 0] [expr {$gate_y - $pad}] [lindex $second 1] [expr {$gate_y + $pad}]
        foreach gate [list $first $second] {
            plest::paint poly [lindex $gate 0] [dict get $chain top] [lindex $gate 1] $gate_y
        }
        plest::poly_contact $middle $gate_y
        plest::paint metal1 [expr {$drain - $metal}] [expr {$gate_y - $half}] [expr {$middle + $metal}] [expr {$gate_y + $half}]
        plest::paint metal1 [expr {$drain - $metal}] [dict get $chain contact_bottom] [expr {$drain + $metal}] [expr {$gate_y + $half}]
    }

    # Leave the node inside each diode bare: its contact's lone Metal1
    # would be below the least Metal1 area (M1.d)
    foreach index {1 3 5} {
        set x [lindex $columns $index]
        set x1 [expr {$x - $half}]
        set x2 [expr {$x + $half}]
        plest::erase ndc $x1 [dict get $chain contact_bottom] $x2 [dict get $chain contact_top]
        plest::erase metal1 [expr {$x - $metal}] [dict get $chain contact_bottom] [expr {$x + $metal}] [dict get $chain contact_top]
        plest::paint ndiff $x1 [dict get $chain bottom] $x2 [dict get $chain top]
    }

    # Take the chain's VDD column up to the rail and its VBIAS column to the track
    set vdd_x [lindex $columns 0]
    plest::paint metal1 [expr {$vdd_x - $metal}] $gate_y [expr {$vdd_x + $metal}] $height
    set vbias_x [lindex $columns 6]
    plest::paint metal1 [expr {$vbias_x - $metal}] [dict get $chain contact_bottom] [expr {$vbias_x + $metal}] $plest::template::track_centre
    plest::track_via $vbias_x

    # Place the VDD capacitor MP4 above the chain, its left column on the
    # chain's VDD column, at the top of the pMOS window
    set high [plest::mos pmos [expr {$vdd_x - [plest::rule Cnt.c] - $half}] [expr {$p_high - $high_w}] $high_w $high_l]
    foreach x [dict get $high columns] {
        plest::paint metal1 [expr {$x - $metal}] [dict get $high contact_bottom] [expr {$x + $metal}] $height
    }

    # Contact MP4's gate (VBIAS) below it, on the track
    lassign [lindex [dict get $high gates] 0] gate_left gate_right
    set high_x [plest::snap [expr {($gate_left + $gate_right) / 2.0}]]
    if {abs($high_x - $vbias_x) < $plest::via_side + $space} {
        error "MP4's gate contact at $high_x is too near the chain's Via1 at $vbias_x"
    }
    set high_y [expr {[dict get $high bottom] - $contact_gap}]
    plest::poly_contact $high_x $high_y
    plest::paint poly [expr {$high_x - $pad}] [expr {$high_y - $pad}] [expr {$high_x + $pad}] [dict get $high bottom]
    plest::track_via $high_x
    plest::paint metal1 [expr {$high_x - $metal}] $plest::template::track_centre [expr {$high_x + $metal}] [expr {$high_y + $half}]

    # Place the lower clamp's three pMOS as one strip at the bottom of the
    # pMOS window: columns VBIAS, lower1, lower2, VSS
    set lower_left [expr {[dict get $high right] + 2 * $space}]
    set stack [plest::mos pmos $lower_left $p_low $lower_w $lower_l 3]
    set columns [dict get $stack columns]
    set gate_y [expr {[dict get $stack top] + $contact_gap}]
    set index 0
    foreach gate [dict get $stack gates] {
        lassign $gate gate_left gate_right
        set x [plest::snap [expr {($gate_left + $gate_right) / 2.0}]]
        set drain [lindex $columns [expr {$index + 1}]]
        plest::paint poly $gate_left [dict get $stack top] $gate_right [expr {$gate_y + $pad}]
        plest::poly_contact $x $gate_y
        plest::paint metal1 [expr {$x - $metal}] [expr {$gate_y - $half}] [expr {$drain + $metal}] [expr {$gate_y + $half}]
        plest::paint metal1 [expr {$drain - $metal}] [dict get $stack contact_bottom] [expr {$drain + $metal}] [expr {$gate_y + $half}]
        incr index
    }
    set x [lindex $columns 0]
    plest::paint metal1 [expr {$x - $metal}] $plest::template::track_centre [expr {$x + $metal}] [dict get $stack contact_top]
    plest::track_via $x
    set x [lindex $columns 3]
    plest::paint metal1 [expr {$x - $metal}] 0 [expr {$x + $metal}] [dict get $stack contact_top]

    # Place the VSS capacitor MP5 at the bottom of the pMOS window, with its
    # columns (VBIAS) on the track and its gate (VSS) contacted below
    set low_left [expr {[dict get $stack right] + 2 * $space}]
    set low [plest::mos pmos $low_left $p_low $low_w $low_l]
    foreach x [dict get $low columns] {
        plest::paint metal1 [expr {$x - $metal}] $plest::template::track_centre [expr {$x + $metal}] [dict get $low contact_top]
        plest::track_via $x
    }
    lassign [lindex [dict get $low gates] 0] gate_left gate_right
    set low_x [plest::snap [expr {($gate_left + $gate_right) / 2.0}]]
    set low_y [expr {[dict get $low bottom] - $contact_gap}]
    plest::poly_contact $low_x $low_y
    plest::paint poly [expr {$low_x - $pad}] [expr {$low_y - $pad}] [expr {$low_x + $pad}] [dict get $low bottom]
    plest::paint metal1 [expr {$low_x - $metal}] 0 [expr {$low_x + $metal}] [expr {$low_y + $half}]
    if {[dict get $low right] > $width - [plest::rule Act.b]} {
        error "MP5 ends at [dict get $low right], too near the side edge"
    }

    # Lift the track to Metal4 over the lower clamp, right of its Via1, onto
    # a landing 1.2 um high across the cell for the block's Metal4 stripe
    set stack_left [expr {[lindex $columns 0] + $plest::via_side + $space}]
    set cut [plest::via_length 3]
    set margin [expr {[plest::rule M4.e] / 2.0}]
    set centre $plest::template::track_centre
    plest::via_stack $stack_left [expr {$stack_left + $cut}] \
        [expr {$stack_left + $cut + $space}] [expr {$stack_left + 2 * $cut + $space}] \
        [list $margin [expr {$centre - 0.60}] [expr {$width - $margin}] [expr {$centre + 0.60}]]
}
