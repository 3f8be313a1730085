# LEF cell sizes

namespace eval char {}

# Read the size of every macro in a LEF file, in um
proc char::lef_sizes {path} {
    set text [read_text $path LEF]
    set sizes [dict create]
    set macro ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            MACRO {
                set macro [lindex $words 1]
            }
            SIZE {
                if {$macro eq ""} {
                    continue
                }
                if {![regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> width height]
                        || ![string is double -strict $width] || ![string is double -strict $height]} {
                    error "garbled SIZE in $path line $number: '[string trim $line]'"
                }
                dict set sizes $macro [list $width $height]
            }
            END {
                if {[lindex $words 1] eq $macro} {
                    set macro ""
                }
            }
        }
    }
    return $sizes
}

# Return the area of one cell in um2
proc char::cell_area {sizes name path} {
    if {![dict exists $sizes $name]} {
        error "LEF $path has no SIZE for $name"
    }
    lassign [dict get $sizes $name] width height
    return [expr {$width * $height}]
}
