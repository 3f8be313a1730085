# Corners and row supplies

source [file join [file dirname [file normalize [info script]]] config.tcl]

namespace eval char {
    # Row kinds: the parameter behind each supply pin. Each row's corners are
    # the [[corner]] tables of its signoff configuration.
    variable rows {
        core {
            supplies {VDD {type primary_power param vdd} VSS {type primary_ground param 0}}
        }
        high {
            supplies {
                VDD {type primary_power param vddh}
                VDDL {type primary_power param vdd}
                VSS {type primary_ground param 0}
            }
        }
        ladder {
            supplies {
                VDD {type primary_power param vdd24}
                VBIAS {type primary_power param vbias}
                VSS {type primary_ground param 0}
            }
        }
    }
    variable configuration_folder [file join [file dirname [file dirname [file normalize [info script]]]] signoff]

    # Corners read so far, by row
    variable corners [dict create]

    # Index grid, identical on every machine
    variable slews {0.0186 0.0633 0.2157 0.7343 2.5}
    variable loads {0.001 0.0042 0.0173 0.0721 0.3}

    # Liberty thresholds in percent of swing
    variable thresholds {delay 50 slew_lower 20 slew_upper 80}
}

# Return the corners of a row kind, read once from its configuration
proc char::row_configuration {row} {
    variable rows
    variable corners
    variable configuration_folder
    if {![dict exists $rows $row]} {
        error "unknown row kind '$row'"
    }
    if {![dict exists $corners $row]} {
        dict set corners $row [read_corners [file join $configuration_folder plest_$row.toml]]
    }
    return [dict get $corners $row]
}

# List the corner names of a row kind in configuration order
proc char::row_corners {row} {
    return [dict keys [row_configuration $row]]
}

# Return a parameter's value at a corner of a row; a number stands for itself
proc char::param {row corner name} {
    if {[string is double -strict $name]} {
        return $name
    }
    set configuration [row_configuration $row]
    if {![dict exists $configuration $corner]} {
        error "unknown corner '$corner' of the $row row"
    }
    set values [dict get $configuration $corner]
    if {$name in {process vdd temp}} {
        return [dict get $values $name]
    }
    if {![dict exists $values params $name]} {
        error "corner '$corner' of the $row row has no parameter '$name'"
    }
    return [dict get $values params $name]
}

# Name a library after the lib entry of its corner
proc char::library_name {row corner} {
    set configuration [row_configuration $row]
    if {![dict exists $configuration $corner]} {
        error "unknown corner '$corner' of the $row row"
    }
    return [file rootname [file tail [dict get $configuration $corner lib]]]
}

# Find the row kind and corner of a library name
proc char::library_corner {library} {
    variable rows
    set matches {}
    foreach row [dict keys $rows] {
        foreach corner [row_corners $row] {
            if {[library_name $row $corner] eq $library} {
                lappend matches [list $row $corner]
            }
        }
    }
    if {[llength $matches] > 1} {
        error "library $library is named by [join [lmap match $matches {join $match " "}] { and }]"
    }
    return [lindex $matches 0]
}

# Print the corners or Liberty file names of a row kind for make
proc char::corners_main {arguments} {
    if {[llength $arguments] != 2 || [lindex $arguments 0] ni {-corners -libs}} {
        error "usage: corners.tcl -corners ROW | -libs ROW"
    }
    lassign $arguments what row
    set corners [row_corners $row]
    if {$what eq "-corners"} {
        puts [join $corners]
    } else {
        puts [join [lmap corner $corners {format %s.lib [library_name $row $corner]}]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {char::corners_main $::argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
