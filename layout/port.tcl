# Pins

namespace eval ::plest {
    variable pins {}
}

# Record a rectangle as a pin; labels are made when the cell is finished
proc ::plest::pin {name x1 y1 x2 y2 direction use {layer metal1}} {
    variable pins
    if {$direction ni {input output inout}} {
        error "pin $name: direction $direction"
    }
    if {$use ni {signal power ground}} {
        error "pin $name: use $use"
    }
    if {$use eq "signal" && $layer ne "metal1"} {
        error "signal pin $name on $layer, not Metal1"
    }
    if {[dict exists $pins $name]} {
        error "pin $name drawn twice"
    }
    dict set pins $name [list [snap $x1] [snap $y1] [snap $x2] [snap $y2] $direction $use $layer]
}

# Label every pin in the schematic's order, signals first without one
proc ::plest::label_pins {name} {
    variable pins
    set order [schematic_ports $name]
    if {$order eq ""} {
        puts "plest: no schematic for $name yet, pins in drawing order"
        set supplies {}
        dict for {pin record} $pins {
            if {[lindex $record 5] eq "signal"} {
                lappend order $pin
            } elseif {$pin ne "VSS"} {
                lappend supplies $pin
            }
        }
        set order [concat $order $supplies [expr {[dict exists $pins VSS] ? "VSS" : ""}]]
    }
    if {[lsort $order] ne [lsort [dict keys $pins]]} {
        error "$name: schematic ports {$order}, layout pins {[dict keys $pins]}"
    }

    set index 0
    foreach pin $order {
        lassign [dict get $pins $pin] x1 y1 x2 y2 direction use layer
        magic::box $x1 $y1 $x2 $y2
        magic::label $pin c $layer
        magic::port make [incr index]
        magic::port class $direction
        magic::port use $use
        if {$use ne "signal"} {
            magic::port shape abutment
        }
    }
}
