# Corner tables of a signoff configuration

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl files.tcl]

namespace eval char {
    namespace import ::files::read_text
    variable corner_keys {name process vdd temp params lib}
}

# Track brackets and multi-line strings through a line of a skipped value
#
# Only [[corner]] tables are parsed. Lines of other tables are scanned just
# far enough that a bracket inside a string, or a line of a multi-line array,
# is never taken for a table header.
proc char::scan_skipped {line depth open} {
    set length [string length $line]
    set index 0
    while {$index < $length} {
        set character [string index $line $index]
        if {$open ne ""} {
            if {$open eq {"""} && $character eq "\\"} {
                incr index 2
                continue
            }
            if {[string range $line $index [expr {$index + 2}]] eq $open} {
                set open ""
                incr index 3
                continue
            }
            incr index
            continue
        }
        set three [string range $line $index [expr {$index + 2}]]
        if {$three eq {"""} || $three eq {'''}} {
            set open $three
            incr index 3
            continue
        }
        switch -- $character {
            "#" {
                break
            }
            "\"" {
                if {![regexp -start $index {\A"(?:[^"\\]|\\.)*"} $line match]} {
                    error "unclosed string"
                }
                incr index [string length $match]
                continue
            }
            "'" {
                set end [string first ' $line [expr {$index + 1}]]
                if {$end < 0} {
                    error "unclosed string"
                }
                set index [expr {$end + 1}]
                continue
            }
            "\[" - "\{" {
                incr depth
            }
            "\]" - "\}" {
                incr depth -1
                if {$depth < 0} {
                    error "unbalanced '$character'"
                }
            }
        }
        incr index
    }
    return [list $depth $open]
}

# Cut a trailing comment that lies outside double quotes
proc char::strip_comment {text} {
    set quoted 0
    for {set index 0} {$index < [string length $text]} {incr index} {
        set character [string index $text $index]
        if {$character eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$character eq "#" && !$quoted} {
            return [string trimright [string range $text 0 [expr {$index - 1}]]]
        }
    }
    return $text
}

# Split the items of an inline array or table, failing on an empty item
proc char::config_items {text} {
    set items {}
    set rest [string trim $text]
    while {$rest ne ""} {
        if {![regexp {\A((?:[^,"]|"[^"\\]*")*)(,?)(.*)\Z} $rest -> item comma rest]} {
            error "unparsed list"
        }
        set item [string trim $item]
        if {$item eq ""} {
            error "empty item"
        }
        lappend items $item
        set rest [string trim $rest]
        if {$comma eq "" && $rest ne ""} {
            error "unparsed list"
        }
        if {$comma ne "" && $rest eq ""} {
            error "empty item"
        }
    }
    return $items
}

# Parse one value of a corner key, or fail
proc char::corner_value {key text} {
    variable corner_keys
    set number {[+-]?[0-9]+(?:\.[0-9]+)?(?:[eE][+-]?[0-9]+)?}
    switch -- $key {
        name {
            if {![regexp {\A"([A-Za-z][A-Za-z0-9_]*)"\Z} $text -> value]} {
                error "name must be a quoted word"
            }
        }
        process {
            if {![regexp {\A"([a-z]+)"\Z} $text -> value]} {
                error "process must be a quoted model corner such as \"tt\""
            }
        }
        vdd - temp {
            if {![regexp "\\A$number\\Z" $text]} {
                error "$key must be a number"
            }
            set value $text
        }
        params {
            if {![regexp {\A\{(.*)\}\Z} $text -> inside]} {
                error "params must be an inline table"
            }
            set value [dict create]
            foreach item [config_items $inside] {
                if {![regexp "\\A(\[a-z\]\[a-z0-9_\]*)\\s*=\\s*($number)\\Z" $item -> param volts]} {
                    error "params entry '$item' is not a name and a number"
                }
                if {$param in $corner_keys} {
                    error "params entry $param has the name of a corner key"
                }
                if {[dict exists $value $param]} {
                    error "params entry $param given twice"
                }
                dict set value $param $volts
            }
        }
        lib {
            if {![regexp {\A\[(.*)\]\Z} $text -> inside]} {
                error "lib must be an array"
            }
            set paths {}
            foreach item [config_items [regsub {,\s*\Z} $inside ""]] {
                if {![regexp {\A"([^"\\]*)"\Z} $item -> path]} {
                    error "lib entry $item is not a quoted path"
                }
                lappend paths $path
            }
            if {[llength $paths] != 1} {
                error "lib must name exactly one Liberty file, not [llength $paths]"
            }
            set value [lindex $paths 0]
            if {[string match {*[*?[]*} $value] || [file extension $value] ne ".lib"
                    || ![regexp {\A[A-Za-z0-9_.-]+\Z} [file tail $value]]} {
                error "lib entry '$value' is no single .lib file name"
            }
        }
        default {
            error "unknown corner key '$key'"
        }
    }
    return $value
}

# Close a corner table, checking that it has every key
proc char::close_corner {path corner line found} {
    variable corner_keys
    foreach key $corner_keys {
        if {![dict exists $corner $key]} {
            set which [expr {[dict exists $corner name] ? "corner '[dict get $corner name]'" : "the corner"}]
            error "$path:$line: $which has no $key"
        }
    }
    set name [dict get $corner name]
    if {[dict exists $found $name]} {
        error "$path:$line: corner '$name' is given twice, first at line [dict get $found $name line]"
    }
    return [dict create line $line values [dict create \
        process [dict get $corner process] vdd [dict get $corner vdd] temp [dict get $corner temp] \
        params [dict get $corner params] lib [dict get $corner lib]]]
}

# Read the [[corner]] tables of a configuration, in file order
proc char::read_corners {path} {
    set text [read_text $path configuration]

    set found [dict create]
    set corner ""
    set start 0
    set inside 0
    set depth 0
    set open ""
    set number 0
    foreach line [split [regsub {\n\Z} $text ""] \n] {
        incr number

        # Continue a skipped value over several lines
        if {$depth > 0 || $open ne ""} {
            if {[catch {scan_skipped $line $depth $open} state]} {
                error "$path:$number: $state"
            }
            lassign $state depth open
            continue
        }
        set bare [string trim $line]
        if {$bare eq "" || [string index $bare 0] eq "#"} {
            continue
        }

        # Start a table
        if {[string index $bare 0] eq "\["} {
            if {$inside} {
                dict set found [dict get $corner name] [close_corner $path $corner $start $found]
            }
            set inside 0
            if {[regexp {\A\[\[\s*corner\s*\]\]\s*(#.*)?\Z} $bare]} {
                set corner [dict create]
                set start $number
                set inside 1
            } elseif {[regexp {\A\[\[?\s*"?corner"?\s*[].]} $bare]} {
                error "$path:$number: a corner must be an array table, written \[\[corner\]\]"
            } elseif {![regexp {\A(\[\[\s*[A-Za-z0-9_.-]+\s*\]\]|\[\s*[A-Za-z0-9_.-]+\s*\])\s*(#.*)?\Z} $bare]} {
                error "$path:$number: unparsed table header: $bare"
            }
            continue
        }

        # Skip the keys of other tables
        if {!$inside} {
            if {![regexp {\A[A-Za-z0-9_."-]+\s*=\s*\S} $bare]} {
                error "$path:$number: unparsed line: $bare"
            }
            if {[catch {scan_skipped $bare 0 ""} state]} {
                error "$path:$number: $state"
            }
            lassign $state depth open
            continue
        }

        # Read a key of a corner table
        if {![regexp {\A([A-Za-z0-9_-]+)\s*=\s*(.*)\Z} $bare -> key value]} {
            error "$path:$number: unparsed line in a corner table: $bare"
        }
        set value [strip_comment $value]
        if {[catch {corner_value $key $value} parsed]} {
            error "$path:$number: $parsed"
        }
        if {[dict exists $corner $key]} {
            error "$path:$number: key $key is given twice in one corner"
        }
        dict set corner $key $parsed
    }
    if {$depth > 0 || $open ne ""} {
        error "$path:$number: the file ends inside a value"
    }
    if {$inside} {
        dict set found [dict get $corner name] [close_corner $path $corner $start $found]
    }
    if {[dict size $found] == 0} {
        error "$path: no \[\[corner\]\] table"
    }
    set result [dict create]
    dict for {name entry} $found {
        dict set result $name [dict get $entry values]
    }
    return $result
}
