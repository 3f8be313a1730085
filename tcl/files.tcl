# Text file reading and writing

namespace eval ::files {
    namespace export read_text write_text
}

# Read a whole file. what names its contents in the error when it is
# missing, and an empty encoding keeps the system's.
proc ::files::read_text {path {what ""} {encoding ""}} {
    if {![file isfile $path] || ![file readable $path]} {
        if {$what eq ""} {
            error "cannot read $path"
        }
        error "missing $what $path"
    }
    set channel [open $path]
    if {$encoding ne ""} {
        fconfigure $channel -encoding $encoding
    }
    set text [read $channel]
    close $channel
    return $text
}

# Write a whole file, making its folder first
proc ::files::write_text {path text {encoding ""}} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    if {$encoding ne ""} {
        fconfigure $channel -encoding $encoding
    }
    puts -nonewline $channel $text
    close $channel
}
