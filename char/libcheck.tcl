# Liberty supply and level checks

set char_dir [file dirname [file normalize [info script]]]
foreach part {common corners cells logic libparse} {
    source [file join $char_dir $part.tcl]
}

# Compare two voltages
proc char::same_volts {a b} {
    return [expr {[string is double -strict $a] && [string is double -strict $b] && abs($a - $b) < 1e-6}]
}

# Check a Liberty file against the cell table, returning its problems
proc char::check_liberty {path} {
    set library [lib_read $path]
    set name [lib_name $library]
    set problems {}

    # Row kind and corner of the configuration that names the library
    set found [library_corner $name]
    if {$found eq ""} {
        return [list "library $name: no signoff configuration names this library"]
    }
    lassign $found row corner

    # Voltage map
    set voltages [dict create]
    foreach arguments [lib_complex $library voltage_map] {
        lassign $arguments voltage value
        if {[dict exists $voltages $voltage]} {
            lappend problems "library $name: voltage_map $voltage given twice"
        }
        dict set voltages $voltage $value
    }

    # Cells present
    set expected [row_cells $row]
    set found {}
    foreach group [lib_groups $library cell] {
        lappend found [lib_name $group]
    }
    foreach cell_name $expected {
        if {$cell_name ni $found} {
            lappend problems "$cell_name: missing from $name"
        }
    }
    foreach group [lib_groups $library cell] {
        set cell_name [lib_name $group]
        if {$cell_name ni $expected} {
            lappend problems "$cell_name: in $name, but no $row cell in the cell table"
            continue
        }
        lappend problems {*}[check_cell $group $cell_name $corner $voltages]
    }
    return $problems
}

# Check one cell group
proc char::check_cell {group name corner voltages} {
    set problems {}
    set entry [cell $name]
    set row [dict get $entry row]
    set supply_table [supplies $name]

    # Supply pins
    set pg_pins [dict create]
    foreach pg [lib_groups $group pg_pin] {
        set pin [lib_name $pg]
        dict set pg_pins $pin [lib_value $pg pg_type]
        if {![dict exists $supply_table $pin]} {
            lappend problems "$name: pg_pin $pin is no supply of a [dict get $entry row] cell"
            continue
        }
        set type [dict get $supply_table $pin type]
        if {[lib_value $pg pg_type] ne $type} {
            lappend problems "$name: pg_pin $pin has pg_type '[lib_value $pg pg_type]', expected $type"
        }
        set voltage [lib_value $pg voltage_name]
        set volts [param $row $corner [dict get $supply_table $pin param]]
        if {![dict exists $voltages $voltage]} {
            lappend problems "$name: pg_pin $pin names voltage '$voltage', which voltage_map lacks"
        } elseif {![same_volts [dict get $voltages $voltage] $volts]} {
            lappend problems "$name: pg_pin $pin is at [dict get $voltages $voltage] V, expected $volts V at $corner"
        }
    }
    dict for {pin supply} $supply_table {
        if {![dict exists $pg_pins $pin]} {
            lappend problems "$name: pg_pin $pin is missing"
        }
    }

    # Signal pins: supplies and levels
    set shifter [expr {[dict exists $entry shifter] ? [dict get $entry shifter] : ""}]
    set isolation [expr {[dict exists $entry isolation] ? [dict get $entry isolation] : ""}]
    set pin_groups [dict create]
    foreach pin_group [lib_groups $group pin] {
        dict set pin_groups [lib_name $pin_group] $pin_group
    }
    dict for {pin pin_entry} [dict get $entry pins] {
        if {![dict exists $pin_groups $pin]} {
            lappend problems "$name: pin $pin is missing"
            continue
        }
        set pin_group [dict get $pin_groups $pin]
        foreach {attribute key kind} {related_power_pin power power related_ground_pin ground ground} {
            set value [lib_value $pin_group $attribute]
            if {$value ne [dict get $pin_entry $key]} {
                lappend problems "$name: pin $pin has $attribute '$value', expected [dict get $pin_entry $key]"
            } elseif {![dict exists $pg_pins $value] || ![string match *$kind [dict get $pg_pins $value]]} {
                lappend problems "$name: pin $pin has $attribute $value, which is no $kind pg_pin of the cell"
            }
        }
        set level [lib_value $pin_group input_signal_level]
        if {[dict exists $pin_entry level]} {
            set param [dict get $pin_entry level]
            set voltage [level_voltage $name $pin]
            if {$level ne $voltage} {
                lappend problems "$name: pin $pin has input_signal_level '$level', expected $voltage"
            } elseif {![dict exists $voltages $voltage]} {
                lappend problems "$name: pin $pin has input_signal_level $voltage, which voltage_map lacks"
            } elseif {![same_volts [dict get $voltages $voltage] [param $row $corner $param]]} {
                lappend problems "$name: input_signal_level $voltage is at [dict get $voltages $voltage] V, expected [param $row $corner $param] V at $corner"
            }
        } elseif {$level ne ""} {
            lappend problems "$name: pin $pin has input_signal_level $level, but it swings within its supply"
        }
        set data_pin [lib_value $pin_group level_shifter_data_pin]
        set is_data [expr {$shifter ne "" && $pin in [dict get $shifter data]}]
        if {$is_data && $data_pin ne "true"} {
            lappend problems "$name: pin $pin lacks level_shifter_data_pin"
        } elseif {!$is_data && $data_pin ne ""} {
            lappend problems "$name: pin $pin has level_shifter_data_pin, but is no shifter data pin"
        }
        foreach {attribute key} {isolation_cell_enable_pin enable isolation_cell_data_pin data} {
            set marked [expr {$isolation ne "" && $pin in [dict get $isolation $key]}]
            set value [lib_value $pin_group $attribute]
            if {$marked && $value ne "true"} {
                lappend problems "$name: pin $pin lacks $attribute"
            } elseif {!$marked && $value ne ""} {
                lappend problems "$name: pin $pin has $attribute, but the cell table does not mark it"
            }
        }
    }
    dict for {pin pin_group} $pin_groups {
        if {![dict exists $entry pins $pin]} {
            lappend problems "$name: pin $pin is not in the cell table"
        }
    }

    # Level shifter attributes
    set is_shifter [lib_value $group is_level_shifter]
    set type [lib_value $group level_shifter_type]
    set input_range [lindex [lib_complex $group input_voltage_range] 0]
    set output_range [lindex [lib_complex $group output_voltage_range] 0]
    if {$shifter eq ""} {
        foreach {attribute value} [list is_level_shifter $is_shifter level_shifter_type $type \
                input_voltage_range $input_range output_voltage_range $output_range] {
            if {$value ne ""} {
                lappend problems "$name: has $attribute, but is no level shifter"
            }
        }
    } else {
        lappend problems {*}[check_shifter $name $corner $shifter $is_shifter $type $input_range $output_range]
    }

    # Isolation cell attribute
    set is_isolation [lib_value $group is_isolation_cell]
    if {$isolation eq "" && $is_isolation ne ""} {
        lappend problems "$name: has is_isolation_cell, but is no isolation cell"
    } elseif {$isolation ne "" && $is_isolation ne "true"} {
        lappend problems "$name: lacks is_isolation_cell"
    }

    # Internal power on every switching output, for each of its arcs
    dict for {pin pin_group} $pin_groups {
        if {![dict exists $entry pins $pin] || [dict get $entry pins $pin direction] ne "output"} {
            continue
        }
        if {[is_constant [dict get $entry pins $pin function]]} {
            continue
        }
        set related [dict create]
        foreach power [lib_groups $pin_group internal_power] {
            set input [lib_value $power related_pin]
            set pg [lib_value $power related_pg_pin]
            if {$pg eq "" || ![dict exists $pg_pins $pg] || ![string match *power [dict get $pg_pins $pg]]} {
                lappend problems "$name: internal_power of $pin for $input has related_pg_pin '$pg', which is no power pg_pin"
                continue
            }
            if {[dict exists $related $input $pg]} {
                lappend problems "$name: output $pin has two internal_power groups for $input from $pg"
            }
            if {[llength [lib_groups $power rise_power]] == 1 && [llength [lib_groups $power fall_power]] == 1} {
                dict set related $input $pg 1
            }
        }
        set timings [lib_groups $pin_group timing]
        if {[llength $timings] == 0} {
            lappend problems "$name: output $pin switches but has no timing"
        }
        foreach timing $timings {
            set input [lib_value $timing related_pin]
            foreach pg [power_pins $name] {
                if {![dict exists $related $input $pg]} {
                    lappend problems "$name: output $pin has no internal_power with rise_power and fall_power for $input from $pg"
                }
            }
        }
    }

    # Leakage of each power supply in every state, once a state is given
    set states [dict create]
    foreach leakage [lib_groups $group leakage_power] {
        set pg [lib_value $leakage related_pg_pin]
        if {$pg eq "" || ![dict exists $pg_pins $pg] || ![string match *power [dict get $pg_pins $pg]]} {
            lappend problems "$name: leakage_power has related_pg_pin '$pg', which is no power pg_pin"
            continue
        }
        set condition [lib_value $leakage when]
        if {[dict exists $states $pg $condition]} {
            lappend problems "$name: leakage_power from $pg given twice for state '$condition'"
        }
        dict set states $pg $condition 1
    }
    if {[dict size $states] > 0} {
        set expected [lmap vector [vectors [pins_of $name input]] {when $vector}]
        foreach pg [power_pins $name] {
            foreach condition $expected {
                if {![dict exists $states $pg $condition]} {
                    lappend problems "$name: no leakage_power from $pg for state '$condition'"
                }
            }
        }
        dict for {pg found} $states {
            dict for {condition -} $found {
                if {$condition ni $expected} {
                    lappend problems "$name: leakage_power from $pg for '$condition', which is no state of its inputs"
                }
            }
        }
    }
    return $problems
}

# Check the level shifter attributes against the supplies of a corner
proc char::check_shifter {name corner shifter is_shifter type input_range output_range} {
    set problems {}
    if {$is_shifter ne "true"} {
        lappend problems "$name: lacks is_level_shifter"
    }
    if {$type ne [dict get $shifter type]} {
        lappend problems "$name: has level_shifter_type '$type', expected [dict get $shifter type]"
    }
    foreach {attribute range key} [list input_voltage_range $input_range input output_voltage_range $output_range output] {
        set wanted [dict get $shifter $key]
        if {[llength $range] != 2 || ![same_volts [lindex $range 0] [lindex $wanted 0]]
                || ![same_volts [lindex $range 1] [lindex $wanted 1]]} {
            lappend problems "$name: has $attribute '[join $range {, }]', expected [join $wanted {, }]"
        }
    }

    # Input levels and output supplies must lie in the ranges and fit the type
    set input_low [lindex [dict get $shifter input] 0]
    set input_high [lindex [dict get $shifter input] 1]
    set output_low [lindex [dict get $shifter output] 0]
    set output_high [lindex [dict get $shifter output] 1]
    set inputs {}
    foreach pin [dict get $shifter data] {
        set level [lindex [pin_levels $name $pin $corner] 1]
        lappend inputs $level
        if {$level < $input_low || $level > $input_high} {
            lappend problems "$name: input $pin swings to $level V at $corner, outside input_voltage_range"
        }
    }
    set outputs {}
    foreach pin [pins_of $name output] {
        set level [lindex [pin_levels $name $pin $corner] 1]
        lappend outputs $level
        if {$level < $output_low || $level > $output_high} {
            lappend problems "$name: output $pin swings to $level V at $corner, outside output_voltage_range"
        }
    }
    foreach input $inputs {
        foreach output $outputs {
            if {[dict get $shifter type] eq "HL" && $input <= $output} {
                lappend problems "$name: type HL, but the input level $input V is not above the output level $output V"
            }
            if {[dict get $shifter type] eq "LH" && $input >= $output} {
                lappend problems "$name: type LH, but the input level $input V is not below the output level $output V"
            }
        }
    }
    return $problems
}

# Check every Liberty file named on the command line
proc char::main {arguments} {
    if {[llength $arguments] == 0} {
        error "no Liberty files to check"
    }
    set count 0
    foreach path $arguments {
        set problems [check_liberty $path]
        foreach problem $problems {
            puts stderr "$path: $problem"
        }
        incr count [llength $problems]
        puts "checked $path: [llength $problems] problems"
    }
    if {$count > 0} {
        error "$count problems in the Liberty files"
    }
}

if {[info script] eq $::argv0} {
    if {[catch {char::main $argv} message]} {
        char::quit $message
    }
}
