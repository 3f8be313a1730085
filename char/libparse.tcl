# Liberty reader

namespace eval char {}

# Split Liberty text into tokens, each a pair of kind and text
proc char::lib_tokens {text path} {
    set tokens {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set character [string index $text $position]
        if {[string is space $character]} {
            incr position
            continue
        }
        if {$character eq "\\" && [regexp -start $position {\A\\\r?\n} $text]} {
            incr position
            continue
        }
        if {[string range $text $position [expr {$position + 1}]] eq "/*"} {
            set close [string first "*/" $text [expr {$position + 2}]]
            if {$close < 0} {
                error "garbled Liberty $path: unclosed comment at [line_of $text $position]"
            }
            set position [expr {$close + 2}]
            continue
        }
        if {$character eq "\""} {
            if {![regexp -start $position {\A"((?:[^"\\]|\\.)*)"} $text whole content]} {
                error "garbled Liberty $path: unclosed string at [line_of $text $position]"
            }
            lappend tokens [list string $content $position]
            incr position [string length $whole]
            continue
        }
        if {$character in {( ) \{ \} : ; ,}} {
            lappend tokens [list $character $character $position]
            incr position
            continue
        }
        if {![regexp -start $position {\A[^\s(){}:;,"\\]+} $text word]} {
            error "garbled Liberty $path: unexpected '$character' at [line_of $text $position]"
        }
        lappend tokens [list word $word $position]
        incr position [string length $word]
    }
    return $tokens
}

# Name the line of a character position
proc char::line_of {text position} {
    return "line [expr {[regexp -all {\n} [string range $text 0 $position]] + 1}]"
}

# Read a Liberty file into a tree of groups and attributes
#
# A node is a dict: kind (group, simple or complex), name, and args, value
# or body as the kind needs.
proc char::lib_read {path} {
    set text [read_text $path Liberty]
    set tokens [lib_tokens $text $path]
    set index 0
    set nodes [lib_statements $tokens index $text $path]
    if {$index < [llength $tokens]} {
        error "garbled Liberty $path: unexpected '[lindex $tokens $index 1]' at [line_of $text [lindex $tokens $index 2]]"
    }
    if {[llength $nodes] != 1 || [dict get [lindex $nodes 0] name] ne "library"} {
        error "garbled Liberty $path: no single library group"
    }
    return [lindex $nodes 0]
}

# Parse statements until a closing brace or the end
proc char::lib_statements {tokens index_name text path} {
    upvar 1 $index_name index
    set nodes {}
    while {$index < [llength $tokens] && [lindex $tokens $index 0] ne "\}"} {
        lappend nodes [lib_statement $tokens index $text $path]
    }
    return $nodes
}

# Parse one statement
proc char::lib_statement {tokens index_name text path} {
    upvar 1 $index_name index
    lassign [lindex $tokens $index] kind name position
    if {$kind ne "word"} {
        error "garbled Liberty $path: expected a name, found '$name' at [line_of $text $position]"
    }
    incr index
    set next [lindex $tokens $index 0]
    if {$next eq ":"} {
        incr index
        lassign [lindex $tokens $index] kind value position
        if {$kind ni {word string}} {
            error "garbled Liberty $path: attribute $name has no value at [line_of $text $position]"
        }
        incr index
        lib_expect $tokens index ";" $text $path
        return [dict create kind simple name $name value $value]
    }
    if {$next ne "("} {
        error "garbled Liberty $path: expected ':' or '(' after $name at [line_of $text $position]"
    }
    incr index
    set arguments {}
    while {[lindex $tokens $index 0] ne ")"} {
        lassign [lindex $tokens $index] kind value position
        if {$kind eq ","} {
            incr index
            continue
        }
        if {$kind ni {word string}} {
            error "garbled Liberty $path: bad argument of $name at [line_of $text $position]"
        }
        lappend arguments $value
        incr index
    }
    incr index
    if {[lindex $tokens $index 0] eq "\{"} {
        incr index
        set body [lib_statements $tokens index $text $path]
        lib_expect $tokens index "\}" $text $path
        return [dict create kind group name $name args $arguments body $body]
    }
    lib_expect $tokens index ";" $text $path
    return [dict create kind complex name $name args $arguments]
}

# Consume one expected token
proc char::lib_expect {tokens index_name expected text path} {
    upvar 1 $index_name index
    if {$index >= [llength $tokens]} {
        error "garbled Liberty $path: expected '$expected' at the end of the file"
    }
    lassign [lindex $tokens $index] kind value position
    if {$kind ne $expected} {
        error "garbled Liberty $path: expected '$expected', found '$value' at [line_of $text $position]"
    }
    incr index
}

# List the child groups of a node with one name
proc char::lib_groups {node name} {
    set result {}
    foreach child [dict get $node body] {
        if {[dict get $child kind] eq "group" && [dict get $child name] eq $name} {
            lappend result $child
        }
    }
    return $result
}

# Return the value of a simple attribute, or a default when it is absent
proc char::lib_value {node name {default ""}} {
    foreach child [dict get $node body] {
        if {[dict get $child kind] eq "simple" && [dict get $child name] eq $name} {
            return [dict get $child value]
        }
    }
    return $default
}

# List the arguments of every complex attribute with one name
proc char::lib_complex {node name} {
    set result {}
    foreach child [dict get $node body] {
        if {[dict get $child kind] eq "complex" && [dict get $child name] eq $name} {
            lappend result [dict get $child args]
        }
    }
    return $result
}

# Return a group's first argument
proc char::lib_name {node} {
    return [lindex [dict get $node args] 0]
}

# Read a table group: index lists and rows of values
proc char::lib_table {node} {
    set table [dict create]
    foreach key {index_1 index_2 values} {
        set found [lib_complex $node $key]
        if {[llength $found] != 1} {
            error "table [dict get $node name] has [llength $found] $key entries"
        }
        set rows {}
        foreach argument [lindex $found 0] {
            set row [split [string map {" " ""} $argument] ,]
            foreach value $row {
                if {![string is double -strict $value]} {
                    error "table [dict get $node name] has '$value' in $key"
                }
            }
            lappend rows $row
        }
        dict set table $key [expr {$key eq "values" ? $rows : [lindex $rows 0]}]
    }
    return $table
}

# Interpolate a table at one slew and load, inside its index range
proc char::lib_interpolate {table slew load} {
    set slews [dict get $table index_1]
    set loads [dict get $table index_2]
    set values [dict get $table values]
    if {[llength $values] != [llength $slews]} {
        error "table has [llength $values] rows for [llength $slews] slews"
    }
    lassign [bracket $slews $slew slew] row row_share
    lassign [bracket $loads $load load] column column_share
    set corner00 [lindex $values $row $column]
    set corner01 [lindex $values $row [expr {$column + 1}]]
    set corner10 [lindex $values [expr {$row + 1}] $column]
    set corner11 [lindex $values [expr {$row + 1}] [expr {$column + 1}]]
    foreach value [list $corner00 $corner01 $corner10 $corner11] {
        if {$value eq ""} {
            error "table row is short of [llength $loads] values"
        }
    }
    set low [expr {$corner00 + ($corner01 - $corner00) * $column_share}]
    set high [expr {$corner10 + ($corner11 - $corner10) * $column_share}]
    return [expr {$low + ($high - $low) * $row_share}]
}

# Find the index interval that holds a value, and the share into it
proc char::bracket {points value what} {
    set count [llength $points]
    if {$count < 2} {
        error "index of $what has fewer than two points"
    }
    if {$value < [lindex $points 0] || $value > [lindex $points end]} {
        error "$what $value is outside the table's range [lindex $points 0] to [lindex $points end]"
    }
    for {set index 0} {$index < $count - 2} {incr index} {
        if {$value <= [lindex $points [expr {$index + 1}]]} {
            break
        }
    }
    set low [lindex $points $index]
    set high [lindex $points [expr {$index + 1}]]
    return [list $index [expr {double($value - $low) / ($high - $low)}]]
}
