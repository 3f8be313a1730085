# Schematic reading

# Read a cell's CDL as lines, continuations joined, or {} without one
proc ::plest::schematic_lines {name} {
    variable root
    set path [file join $root cells $name $name.cdl]
    if {![file exists $path]} {
        return {}
    }
    set text [read_text $path]
    regsub -all {\n\+} $text { } text
    return [split $text \n]
}

# Read the port order of the cell's schematic, or {} without one
proc ::plest::schematic_ports {name} {
    set lines [schematic_lines $name]
    if {$lines eq ""} {
        return {}
    }
    foreach line $lines {
        if {[string toupper [lindex $line 0]] eq ".SUBCKT" && [lindex $line 1] eq $name} {
            return [lrange $line 2 end]
        }
    }
    error "cells/$name/$name.cdl has no .SUBCKT $name"
}

# Convert a SPICE size such as 500.00n or 1.12u to microns, to 1 nm
proc ::plest::microns {value} {
    set scale {u 1.0 n 0.001 p 1e-6 m 1000.0}
    if {[regexp -nocase {^([-+0-9.e]+)([unpm]?)$} $value -> number unit]
            && [string is double -strict $number]} {
        set factor [expr {$unit eq "" ? 1e6 : [dict get $scale [string tolower $unit]]}]
        return [expr {round($number * $factor * 1000.0) / 1000.0}]
    }
    error "size $value is not a number"
}

# Read the transistors of a cell's schematic: name -> model, nets, w, l, ng
proc ::plest::schematic_devices {name} {
    set lines [schematic_lines $name]
    if {$lines eq ""} {
        error "cells/$name/$name.cdl does not exist"
    }
    set devices {}
    foreach line $lines {
        if {![string match -nocase M* [lindex $line 0]]} {
            continue
        }
        if {[llength $line] < 6} {
            error "cells/$name/$name.cdl: short device line: $line"
        }
        set device [dict create nets [lrange $line 1 4] model [lindex $line 5] ng 1 m 1]
        foreach field [lrange $line 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $field -> key value]} {
                error "cells/$name/$name.cdl: unread field $field"
            }
            set key [string tolower $key]
            if {$key in {w l}} {
                set value [microns $value]
            }
            dict set device $key $value
        }
        if {![dict exists $device w] || ![dict exists $device l]} {
            error "cells/$name/$name.cdl: [lindex $line 0] has no w or l"
        }
        dict set devices [lindex $line 0] $device
    }
    return $devices
}

# Find the one device of a model with the given drain and gate nets
proc ::plest::schematic_device {devices model drain gate} {
    set found {}
    dict for {name device} $devices {
        if {[dict get $device model] eq $model} {
            lappend found $device
        }
    }
    if {[llength $found] != 1} {
        error "schematic has [llength $found] $model devices, the layout draws one"
    }
    set device [lindex $found 0]
    lassign [dict get $device nets] device_drain device_gate
    if {$device_drain ne $drain || $device_gate ne $gate} {
        error "$model has drain $device_drain and gate $device_gate, the layout draws $drain and $gate"
    }
    if {[dict get $device m] != 1} {
        error "$model has m=[dict get $device m]"
    }
    return $device
}
