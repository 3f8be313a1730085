# plest_isolo_1 layout
source [file join [file dirname [file normalize [info script]]] .. .. layout plest.tcl]

# Kit rule in um (SG13G2 Layout Rules, Section 5): Metal1 space beside a
# line wider than 0.30 um over a run of more than 1 um, such as a rail
dict set ::plest::rules M1.e 0.22

# Gate nets from west to east, each gate running from the nMOS strip to
# the pMOS strip, and the diffusion columns beside them. The ISO inverter
# drives enable, the NAND of A and enable drives gated, and the output
# inverter drives Y.
set gate_nets {ISO ISO enable A A enable gated gated}
set n_columns {VSS enable VSS stack gated stack VSS Y VSS}
set p_columns {VDD enable VDD gated VDD gated VDD Y VDD}

# Return the finger width, length and fingers per device of one strip,
# after finding every finger of it in the schematic
proc strip_size {devices model gates columns bulk} {
    set count [dict create]
    for {set index 0} {$index < [llength $gates]} {incr index} {
        set gate [lindex $gates $index]
        set ends [lsort [lrange $columns $index [expr {$index + 1}]]]
        set found {}
        dict for {name device} $devices {
            lassign [dict get $device nets] drain device_gate source device_bulk
            if {[dict get $device model] eq $model && $device_gate eq $gate
                    && [lsort [list $drain $source]] eq $ends && $device_bulk eq $bulk} {
                lappend found $name
            }
        }
        if {[llength $found] != 1} {
            error "finger $index of the $model strip (gate $gate between [join $ends { and }]) matches\
                [llength $found] schematic devices ([join $found {, }])"
        }
        dict incr count [lindex $found 0]
    }

    set sizes {}
    dict for {name device} $devices {
        if {[dict get $device model] ne $model} {
            continue
        }
        set fingers [expr {[dict exists $count $name] ? [dict get $count $name] : 0}]
        if {[dict get $device m] != 1} {
            error "$name has m=[dict get $device m], the layout draws m=1"
        }
        if {$fingers != [dict get $device ng]} {
            error "$name has ng=[dict get $device ng], the layout draws $fingers fingers of it"
        }
        set finger [expr {[dict get $device w] / $fingers}]
        if {abs($finger - [plest::snap $finger]) > 1e-6} {
            error "$name finger width $finger um is off the 5 nm grid"
        }
        lappend sizes [list [plest::snap $finger] [dict get $device l] $fingers]
    }
    if {[llength [lsort -unique $sizes]] != 1} {
        error "$model devices differ in finger size ($sizes), the layout draws one strip"
    }
    return [lindex $sizes 0]
}

# Return the runs of adjacent gates of one net as {first last} pairs
proc gate_runs {net} {
    global gate_nets
    set runs {}
    set first -1
    for {set index 0} {$index <= [llength $gate_nets]} {incr index} {
        set here [expr {[lindex $gate_nets $index] eq $net}]
        if {$here && $first < 0} {
            set first $index
        } elseif {!$here && $first >= 0} {
            lappend runs [list $first [expr {$index - 1}]]
            set first -1
        }
    }
    return $runs
}

# Return the centre of gate index in a strip
proc gate_centre {strip index} {
    lassign [lindex [dict get $strip gates] $index] left right
    return [plest::snap [expr {($left + $right) / 2.0}]]
}

# Return the x of column index in a strip
proc column_x {strip index} {
    return [lindex [dict get $strip columns] $index]
}

plest::generate plest_isolo_1 {
    set devices [plest::schematic_devices plest_isolo_1]
    lassign [strip_size $devices sg13_hv_nmos $gate_nets $n_columns VSS] n_finger n_length n_fingers
    lassign [strip_size $devices sg13_hv_pmos $gate_nets $p_columns VDD] p_finger p_length p_fingers
    set ports [plest::schematic_ports plest_isolo_1]

    set height $plest::template::row_height
    set well [plest::template::row high nwell_bottom]
    set half [expr {$plest::template::contact_size / 2.0}]
    set metal [expr {$half + [plest::rule M1.c1]}]
    set pad [expr {$half + [plest::rule Cnt.d]}]
    set space [plest::rule M1.b]

    # Keep pin bars narrower than the 0.30 um that needs the M1.e space, and
    # wide enough for the router's Via1 (0.21 um of Metal1)
    set pin_half 0.14

    # Fit the fingers below and above the middle (NW.d1, NW.c1), which
    # keeps its height whatever the widths
    set n_top [expr {$well - [plest::rule NW.d1]}]
    set p_bottom [expr {$well + [plest::rule NW.c1]}]
    if {$n_top - $n_finger < $plest::template::hv_diffusion_bottom - 1e-6} {
        error "nMOS finger of $n_finger um does not fit between $plest::template::hv_diffusion_bottom and $n_top um"
    }
    if {$p_bottom + $p_finger > $plest::template::hv_diffusion_top + 1e-6} {
        error "pMOS finger of $p_finger um does not fit between $p_bottom and $plest::template::hv_diffusion_top um"
    }

    # Align the gates of both strips: the shorter gates keep a larger
    # distance to their contacts
    set longest [expr {max($n_length, $p_length)}]
    set n_gap [expr {[plest::rule Cnt.f] + ($longest - $n_length) / 2.0}]
    set p_gap [expr {[plest::rule Cnt.f] + ($longest - $p_length) / 2.0}]
    foreach gap [list $n_gap $p_gap] {
        if {abs($gap - [plest::snap $gap]) > 1e-6} {
            error "gate lengths $n_length and $p_length um do not centre on the 5 nm grid"
        }
    }
    set fingers [llength $gate_nets]
    set length [plest::mos_length $n_length $fingers $n_gap]

    # Size the cell to the strips with half of Act.b at each side edge
    set sites [expr {int(ceil(($length + [plest::rule Act.b]) / $plest::template::site_width - 1e-6))}]
    set width [plest::begin plest_isolo_1 $sites high]
    puts "plest: plest_isolo_1 is $sites sites wide"
    plest::frame

    # Place both strips
    set left [plest::snap [expr {($width - $length) / 2.0}]]
    set nmos [plest::mos hvnmos $left [expr {$n_top - $n_finger}] $n_finger $n_length $fingers $n_gap]
    set pmos [plest::mos hvpmos $left $p_bottom $p_finger $p_length $fingers $p_gap]
    for {set index 0} {$index < $fingers} {incr index} {
        if {[gate_centre $nmos $index] != [gate_centre $pmos $index]} {
            error "gate $index is at [gate_centre $nmos $index] in the nMOS strip, [gate_centre $pmos $index] in the pMOS strip"
        }
    }

    # Find the two contact rows of the middle, clear of both strips (Cnt.e)
    # and of their columns (M1.b)
    set low [expr {$n_top + [plest::rule Cnt.e] + $half}]
    set high [expr {$p_bottom - [plest::rule Cnt.e] - $half}]
    if {$low - $half - $space < [dict get $nmos contact_top] - 1e-6
            || $high + $half + $space > [dict get $pmos contact_bottom] + 1e-6} {
        error "the contact rows at $low and $high um are too near the strips' columns (M1.b)"
    }

    # Run every gate straight through the middle
    set line [expr {min($n_length, $p_length) / 2.0}]
    for {set index 0} {$index < $fingers} {incr index} {
        set x [gate_centre $nmos $index]
        plest::paint poly [expr {$x - $line}] $n_top [expr {$x + $line}] $p_bottom
    }

    # Give each gate net its row: inputs, and nets whose nMOS and pMOS
    # columns line up, in the lower row; other nets in the upper
    set level [dict create]
    foreach net [lsort -unique $gate_nets] {
        set n_index [lsearch -all -exact $n_columns $net]
        set p_index [lsearch -all -exact $p_columns $net]
        if {$net in $ports || $n_index eq $p_index} {
            dict set level $net $low
        } else {
            dict set level $net $high
        }
    }

    # Join adjacent gates of one net with poly in the middle, on its row
    foreach net [dict keys $level] {
        set y [dict get $level $net]
        foreach run [gate_runs $net] {
            lassign $run first last
            if {$first == $last} {
                continue
            }
            lassign [lindex [dict get $nmos gates] $first] x1
            lassign [lindex [dict get $nmos gates] $last] - x2
            plest::paint poly $x1 [expr {$y - $pad}] $x2 [expr {$y + $pad}]
        }
    }

    # Join the runs of a net with poly under the nMOS strip, because the
    # NAND's output column blocks the middle between enable's two gates.
    # The poly passes below the other gates' endcaps (Gat.b) and clear of
    # the substrate tie (Gat.d).
    set bar_bottom [expr {$plest::template::tie_half_height + [plest::rule Gat.d]}]
    set bar_top [expr {[dict get $nmos bottom] - [plest::rule Gat.c] - [plest::rule Gat.b]}]
    set under {}
    foreach net [dict keys $level] {
        set runs [gate_runs $net]
        if {[llength $runs] < 2} {
            continue
        }
        if {$under ne ""} {
            error "gates of $under and $net both need the poly under the nMOS strip"
        }
        if {$bar_top - $bar_bottom < [plest::rule Gat.a] - 1e-6} {
            error "no room for $net's poly under the nMOS strip ($bar_bottom to $bar_top um)"
        }
        set under $net
        set first [lindex $runs 0 1]
        set last [lindex $runs end 0]
        lassign [lindex [dict get $nmos gates] $first] x1
        lassign [lindex [dict get $nmos gates] $last] - x2
        plest::paint poly $x1 $bar_bottom $x2 $bar_top
        foreach index [lsearch -all -exact $gate_nets $net] {
            if {$index >= $first && $index <= $last} {
                lassign [lindex [dict get $nmos gates] $index] gate_left gate_right
                plest::paint poly $gate_left $bar_bottom $gate_right [dict get $nmos bottom]
            }
        }
    }

    # Take the supply columns to their rails
    foreach {strip columns net} [list $nmos $n_columns VSS $pmos $p_columns VDD] {
        foreach index [lsearch -all -exact $columns $net] {
            set x [column_x $strip $index]
            if {$net eq "VSS"} {
                plest::paint metal1 [expr {$x - $metal}] 0 [expr {$x + $metal}] [dict get $strip contact_top]
            } else {
                plest::paint metal1 [expr {$x - $metal}] [dict get $strip contact_bottom] [expr {$x + $metal}] $height
            }
        }
    }

    # Join nets of several nMOS columns alone (stack) with Metal1 under the
    # strip, clear of the VSS rail (M1.e) and of the columns above (M1.b)
    set join_bottom [expr {$plest::template::rail_width / 2.0 + [plest::rule M1.e]}]
    set join_top [expr {$join_bottom + $plest::template::contact_size}]
    if {$join_top + $space > [dict get $nmos contact_bottom] + 1e-6} {
        error "no room for Metal1 under the nMOS strip"
    }
    set wired {VSS VDD}
    foreach net [lsort -unique $n_columns] {
        set indices [lsearch -all -exact $n_columns $net]
        if {$net in $wired || $net in $p_columns || $net in $gate_nets} {
            continue
        }
        lappend wired $net
        if {[llength $indices] < 2} {
            continue
        }
        foreach rail [lsearch -all -exact $n_columns VSS] {
            if {$rail > [lindex $indices 0] && $rail < [lindex $indices end]} {
                error "$net's Metal1 under the nMOS strip would cross VSS column $rail"
            }
        }
        set x1 [column_x $nmos [lindex $indices 0]]
        set x2 [column_x $nmos [lindex $indices end]]
        plest::paint metal1 [expr {$x1 - $metal}] $join_bottom [expr {$x2 + $metal}] $join_top
        foreach index $indices {
            set x [column_x $nmos $index]
            plest::paint metal1 [expr {$x - $metal}] $join_bottom [expr {$x + $metal}] [dict get $nmos contact_bottom]
        }
    }

    # Join the nMOS and pMOS columns of each other net: straight up where
    # they line up, otherwise through a Metal1 row at the net's gate row,
    # or the upper row
    set rows [dict create]
    set columns_of [dict create]
    foreach net [lsort -unique [concat $n_columns $p_columns]] {
        if {$net in {VSS VDD}} {
            continue
        }
        set n_index [lsearch -all -exact $n_columns $net]
        set p_index [lsearch -all -exact $p_columns $net]
        if {$n_index eq "" || $p_index eq ""} {
            continue
        }
        lappend wired $net
        set half_width [expr {$net in $ports ? $pin_half : $metal}]
        if {$n_index eq $p_index} {
            foreach index $n_index {
                set x [column_x $nmos $index]
                plest::paint metal1 [expr {$x - $half_width}] [dict get $nmos contact_bottom] \
                    [expr {$x + $half_width}] [dict get $pmos contact_top]
                dict lappend columns_of $net [list $x $half_width]
            }
            continue
        }
        set y [expr {[dict exists $level $net] ? [dict get $level $net] : $high}]
        set xs {}
        foreach index $n_index {
            set x [column_x $nmos $index]
            plest::paint metal1 [expr {$x - $metal}] [dict get $nmos contact_bottom] [expr {$x + $metal}] [expr {$y + $half}]
            lappend xs $x
        }
        foreach index $p_index {
            set x [column_x $pmos $index]
            plest::paint metal1 [expr {$x - $metal}] [expr {$y - $half}] [expr {$x + $metal}] [dict get $pmos contact_top]
            lappend xs $x
        }
        set xs [lsort -real $xs]
        dict set rows $net [list [lindex $xs 0] [lindex $xs end] $y]
        foreach x $xs {
            dict lappend columns_of $net [list $x $metal]
        }
    }

    foreach net [concat $n_columns $p_columns] {
        if {$net ni $wired} {
            error "column net $net is on one strip only, which the middle does not wire"
        }
    }

    # Contact each gate net on the first gate of its first run
    set pins [dict create]
    foreach net [dict keys $level] {
        set index [lindex [gate_runs $net] 0 0]
        set x [gate_centre $nmos $index]
        set y [dict get $level $net]
        plest::poly_contact $x $y
        if {$net in $ports} {
            # Make an input's pin a bar over its gate, from the nMOS columns'
            # foot to the contact, so a Via1 fits below the track
            set bar [list [expr {$x - $pin_half}] [dict get $nmos contact_bottom] [expr {$x + $pin_half}] [expr {$y + $half}]]
            plest::paint metal1 {*}$bar
            dict set pins $net $bar
            continue
        }
        if {![dict exists $columns_of $net]} {
            error "gate net $net has no drain on both strips"
        }

        # Run an inner net's row from its contact to its nearest column, or
        # along all of its columns
        if {[dict exists $rows $net]} {
            lassign [dict get $rows $net] x1 x2
            set x1 [expr {min($x1, $x)}]
            set x2 [expr {max($x2, $x)}]
        } else {
            set nearest {}
            foreach column [dict get $columns_of $net] {
                set at [lindex $column 0]
                if {$nearest eq "" || abs($at - $x) < abs($nearest - $x)} {
                    set nearest $at
                }
            }
            set x1 [expr {min($x, $nearest)}]
            set x2 [expr {max($x, $nearest)}]
        }
        dict set rows $net [list $x1 $x2 $y]
        plest::paint metal1 [expr {$x1 - $metal}] [expr {$y - $half}] [expr {$x2 + $metal}] [expr {$y + $half}]
    }

    # Refuse a Metal1 row that would run into another net's column or pin
    dict for {net row} $rows {
        lassign $row x1 x2 y
        dict for {other columns} $columns_of {
            if {$other eq $net} {
                continue
            }
            foreach column $columns {
                lassign $column x half_width
                if {$x + $half_width > $x1 - $metal - $space + 1e-6 && $x - $half_width < $x2 + $metal + $space - 1e-6} {
                    error "$net's Metal1 row at $y um runs into $other's column at $x um"
                }
            }
        }
        dict for {other bar} $pins {
            lassign $bar bx1 by1 bx2 by2
            if {$bx2 > $x1 - $metal - $space && $bx1 < $x2 + $metal + $space
                    && $by2 > $y - $half - $space && $by1 < $y + $half + $space} {
                error "$net's Metal1 row at $y um runs into the $other pin"
            }
        }
    }

    # Label the input pins and the output column
    dict for {net bar} $pins {
        plest::pin $net {*}$bar input signal
    }
    foreach net $ports {
        if {$net in {VDD VSS VDDL} || [dict exists $pins $net]} {
            continue
        }
        set index [lsearch -exact $n_columns $net]
        if {$index < 0 || [lindex $p_columns $index] ne $net} {
            error "output $net is not one column through both strips"
        }
        set x [column_x $nmos $index]
        plest::pin $net [expr {$x - $pin_half}] [dict get $nmos contact_bottom] \
            [expr {$x + $pin_half}] [dict get $pmos contact_top] output signal
    }
}
