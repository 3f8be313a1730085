# Cell logic and table lookups

namespace eval char {}

# Return the table entry of a cell
proc char::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "cell '$name' is not in the cell table"
    }
    return [dict get $cells $name]
}

# List the cells of one row kind, in table order
proc char::row_cells {row} {
    variable cells
    set names {}
    dict for {name entry} $cells {
        if {[dict get $entry row] eq $row} {
            lappend names $name
        }
    }
    return $names
}

# List the pins of a cell with one direction
proc char::pins_of {name direction} {
    set result {}
    dict for {pin entry} [dict get [cell $name] pins] {
        if {[dict get $entry direction] eq $direction} {
            lappend result $pin
        }
    }
    return $result
}

# Return the supply pins of a cell with their type and parameter
proc char::supplies {name} {
    variable rows
    set entry [cell $name]
    set row [dict get $entry row]
    if {![dict exists $rows $row]} {
        error "cell '$name' has unknown row kind '$row'"
    }
    set all [dict get $rows $row supplies]
    if {![dict exists $entry supplies]} {
        return $all
    }
    set result {}
    foreach pin [dict get $entry supplies] {
        if {![dict exists $all $pin]} {
            error "cell '$name' names supply '$pin' that a $row row does not carry"
        }
        dict set result $pin [dict get $all $pin]
    }
    return $result
}

# Return the voltage of a supply pin of a cell at a corner
proc char::supply_voltage {name pin corner} {
    set row [dict get [cell $name] row]
    set all [supplies $name]
    if {![dict exists $all $pin]} {
        error "cell '$name' has no supply pin '$pin'"
    }
    return [param $row $corner [dict get $all $pin param]]
}

# List the power supply pins of a cell, in row order
proc char::power_pins {name} {
    set result {}
    dict for {pin entry} [supplies $name] {
        if {[string match *power [dict get $entry type]]} {
            lappend result $pin
        }
    }
    return $result
}

# Return the voltage_map name of a level input's high level
proc char::level_voltage {name pin} {
    set entry [dict get [cell $name] pins $pin]
    if {![dict exists $entry level]} {
        error "pin $pin of $name swings within its supply and has no level"
    }
    if {![dict exists $entry voltage] || ![regexp {^[A-Z][A-Z0-9_]*$} [dict get $entry voltage]]} {
        error "level pin $pin of $name names no voltage for its level [dict get $entry level]"
    }
    return [dict get $entry voltage]
}

# Return the low and high level of a signal pin at a corner
proc char::pin_levels {name pin corner} {
    set row [dict get [cell $name] row]
    set entry [dict get [cell $name] pins $pin]
    set low [supply_voltage $name [dict get $entry ground] $corner]
    if {[dict exists $entry level]} {
        set high [param $row $corner [dict get $entry level]]
    } else {
        set high [supply_voltage $name [dict get $entry power] $corner]
    }
    return [list $low $high]
}

# Translate a Liberty function into a Tcl expression over the inputs
proc char::function_expr {function inputs} {
    set result ""
    set rest [string trim $function]
    if {$rest eq ""} {
        error "empty function"
    }
    while {$rest ne ""} {
        if {[regexp {^\s+(.*)$} $rest -> rest]} {
            append result " "
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $rest -> word rest]} {
            if {$word ni $inputs} {
                error "function '$function' names '$word', which is no input"
            }
            append result "\$$word"
        } elseif {[regexp {^([01])(.*)$} $rest -> bit rest]} {
            append result $bit
        } elseif {[regexp {^([!&|^*+()])(.*)$} $rest -> symbol rest]} {
            append result [string map {& && | || * && + ||} $symbol]
        } else {
            error "function '$function' has an unsupported token at '$rest'"
        }
    }
    return $result
}

# Evaluate a function for one input vector (a dict of pin to 0 or 1)
proc char::evaluate {function vector} {
    set code [function_expr $function [dict keys $vector]]
    dict with vector {
        set value [expr $code]
    }
    return [expr {$value ? 1 : 0}]
}

# List every vector of a list of inputs, the first input slowest
proc char::vectors {inputs} {
    set result [list [dict create]]
    foreach pin $inputs {
        set next {}
        foreach vector $result {
            lappend next [dict merge $vector [dict create $pin 0]]
            lappend next [dict merge $vector [dict create $pin 1]]
        }
        set result $next
    }
    return $result
}

# Write a vector as a Liberty when condition
proc char::when {vector} {
    set terms {}
    dict for {pin value} $vector {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# List the arcs of a cell: input, output, sense and sensitising side states
proc char::arcs {name} {
    set inputs [pins_of $name input]
    set result {}
    foreach output [pins_of $name output] {
        set function [dict get [cell $name] pins $output function]
        foreach input $inputs {
            set sides [lsearch -all -inline -not -exact $inputs $input]
            set states {}
            set senses {}
            foreach side [vectors $sides] {
                set low [evaluate $function [dict merge $side [dict create $input 0]]]
                set high [evaluate $function [dict merge $side [dict create $input 1]]]
                if {$low != $high} {
                    lappend states $side
                    lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
                }
            }
            if {[llength $states] == 0} {
                continue
            }
            set senses [lsort -unique $senses]
            set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
            lappend result [dict create input $input output $output sense $sense states $states]
        }
    }
    return $result
}

# Report whether a function is a constant
proc char::is_constant {function} {
    return [expr {[string trim $function] in {0 1}}]
}
