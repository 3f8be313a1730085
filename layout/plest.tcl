# PLEST layout procs

namespace eval ::plest {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

source [file join $::plest::root template plest_template.tcl]
source [file join $::plest::root tcl files.tcl]
namespace eval ::plest {
    namespace import ::files::read_text ::files::write_text
}
foreach part {cell row device port schematic via strip ladder high} {
    source [file join $::plest::root layout $part.tcl]
}
unset part

# Build one cell and write its views, or leave Magic with status 1
proc ::plest::generate {name body} {
    puts "plest: building $name in [pwd]"
    if {[catch {uplevel #0 $body; finish $name} message]} {
        puts stderr "plest: $name failed: $message"
        puts stderr $::errorInfo
        exit 1
    }
    puts "plest: $name done"
    quit -noprompt
}
