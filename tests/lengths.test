# Thick-oxide gate lengths

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]

namespace eval lengths {
    # least length of an sg13_hv device with a terminal above the core supply, in m
    variable least {sg13_hv_nmos 0.60e-6 sg13_hv_pmos 0.50e-6}
    variable scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
}

source [file join $root tcl files.tcl]
namespace eval lengths {
    namespace import ::files::read_text
}

# Read the table of cells and their high nets.
proc lengths::table {path} {
    set table {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 2} { error "$path: cell without nets: '$line'" }
        dict set table [lindex $words 0] [lrange $words 1 end]
    }
    return $table
}

proc lengths::meters {text} {
    variable scale
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)$} $text -> number unit]} {
        error "length '$text' is not a number"
    }
    return [expr {$number * [dict get $scale [string tolower $unit]]}]
}

# List every device of a CDL as {cell name model terminals length}.
proc lengths::devices {path} {
    regsub -all {\n\s*\+} [read_text $path] { } text
    set devices {}
    set cell ""
    set count 0
    foreach line [split $text \n] {
        incr count
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$cell ne ""} { error "$path: .SUBCKT inside $cell" }
            set cell [lindex $words 1]
            if {$cell eq ""} { error "$path: .SUBCKT without a name" }
            continue
        }
        if {$first eq ".ends"} {
            if {$cell eq ""} { error "$path: .ENDS without .SUBCKT" }
            set cell ""
            continue
        }
        if {$cell eq ""} { error "$path: statement outside a subcircuit: '$line'" }

        # split nodes from parameters
        set nodes {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } elseif {[dict size $parameters]} {
                error "$path: word '$word' after the parameters: '$line'"
            } else {
                lappend nodes $word
            }
        }
        switch -- [string index $first 0] {
            m {
                if {[llength $nodes] != 5} { error "$path: device needs four nodes and a model: '$line'" }
            }
            x {
                if {[llength $nodes] < 2} { error "$path: call without a subcircuit: '$line'" }
            }
            c - r - d {
                continue
            }
            default {
                error "$path: unknown statement: '$line'"
            }
        }
        set model [string tolower [lindex $nodes end]]
        if {![string match sg13_hv_* $model]} continue
        if {$model ni {sg13_hv_nmos sg13_hv_pmos}} { error "$path: unknown thick-oxide model $model" }
        if {[llength $nodes] != 5} { error "$path: $model needs four nodes: '$line'" }
        if {![dict exists $parameters l]} { error "$path: $model without l: '$line'" }
        if {[catch {meters [dict get $parameters l]} length]} { error "$path: $length: '$line'" }
        lappend devices [list $cell [lindex $words 0] $model [lrange $nodes 0 3] $length]
    }
    if {$cell ne ""} { error "$path: $cell has no .ENDS" }
    return $devices
}

# Return one message for every device that breaks the rule.
proc lengths::violations {path table} {
    variable least
    set messages {}
    foreach device [devices $path] {
        lassign $device cell name model terminals length
        if {![dict exists $table $cell]} {
            error "$path: $cell has sg13_hv devices but no entry in the net table"
        }
        set high {}
        foreach terminal $terminals {
            if {$terminal in [dict get $table $cell]} { lappend high $terminal }
        }
        if {![llength $high]} continue
        set limit [dict get $least $model]
        if {$length < $limit - 1e-12} {
            lappend messages [format "%s %s %s on %s has l %.3f um, below %.2f um" \
                $cell $name $model [join [lsort -unique $high] ,] [expr {$length * 1e6}] [expr {$limit * 1e6}]]
        }
    }
    return $messages
}

# check the cells
set cell_table [lengths::table [file join $cases high_nets.txt]]
set case_table [lengths::table [file join $cases lengths_nets.txt]]
set schematics [lsort [glob -nocomplain -directory [file join $root cells] */*.cdl]]
puts "lengths: [llength $schematics] schematics under cells/"

test lengths-cells-found {the down-shifter schematic is among those checked} -body {
    expr {[file join $root cells plest_lsdn12_1 plest_lsdn12_1.cdl] in $schematics}
} -result 1

test lengths-table {the net table lists the down-shifter's input} -body {
    dict get $cell_table plest_lsdn12_1
} -result A

set index 0
foreach schematic $schematics {
    incr index
    set name [file rootname [file tail $schematic]]
    test lengths-cell-$index "$name keeps the thick-oxide lengths" -body {
        puts "lengths: $name"
        lengths::violations $schematic $cell_table
    } -result {}
}

test lengths-downshifter-checked {the down-shifter's input devices are seen} -body {
    set seen 0
    foreach device [lengths::devices [file join $root cells plest_lsdn12_1 plest_lsdn12_1.cdl]] {
        if {"A" in [lindex $device 3]} { incr seen }
    }
    expr {$seen >= 2}
} -result 1

# check the cases
test lengths-short-nmos {an nMOS of 0.59 um on the input fails} -body {
    lengths::violations [file join $cases lengths_short_nmos.cdl] $case_table
} -result {{lengths_short_nmos MN0 sg13_hv_nmos on A has l 0.590 um, below 0.60 um}}

test lengths-short-pmos {a pMOS of 0.49 um on the input fails} -body {
    lengths::violations [file join $cases lengths_short_pmos.cdl] $case_table
} -result {{lengths_short_pmos MP0 sg13_hv_pmos on A has l 0.490 um, below 0.50 um}}

test lengths-at-limit {devices exactly at the lengths pass} -body {
    lengths::violations [file join $cases lengths_at_limit.cdl] $case_table
} -result {}

test lengths-core-gate {devices on core nets alone may be short} -body {
    lengths::violations [file join $cases lengths_core_gate.cdl] $case_table
} -result {}

test lengths-bulk-only {a well on a high net counts} -body {
    lengths::violations [file join $cases lengths_bulk_only.cdl] $case_table
} -result {{lengths_bulk_only MP0 sg13_hv_pmos on HIGH has l 0.400 um, below 0.50 um}}

test lengths-units {lengths in any notation, and subcircuit calls, are read} -body {
    lengths::violations [file join $cases lengths_units.cdl] $case_table
} -result {{lengths_units XMN2 sg13_hv_nmos on A has l 0.590 um, below 0.60 um}}

test lengths-garbled {a device line with a broken length fails} -body {
    lengths::violations [file join $cases lengths_garbled.cdl] $case_table
} -returnCodes error -match glob -result {*length '' is not a number*}

test lengths-unlisted {an hv cell missing from the net table fails} -body {
    lengths::violations [file join $cases lengths_unlisted.cdl] $case_table
} -returnCodes error -match glob -result {*no entry in the net table*}

test lengths-missing {a missing schematic fails} -body {
    lengths::violations [file join $cases no_such_cell.cdl] $case_table
} -returnCodes error -match glob -result {cannot read */no_such_cell.cdl}

test lengths-bad-number {a length that is no number fails} -body {
    lengths::meters 0.6um
} -returnCodes error -result {length '0.6um' is not a number}

cleanupTests
