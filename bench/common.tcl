# Shared bench procs

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl files.tcl]

namespace eval bench {
    namespace import ::files::read_text ::files::write_text
    namespace export setting voltage read_text write_text seed netlist ports simulate parse
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc bench::setting {name} {
    global env
    if {![info exists env($name)] || [string trim $env($name)] eq ""} {
        error "$name is not set"
    }
    return [string trim $env($name)]
}

proc bench::voltage {name} {
    variable number
    set value [setting $name]
    if {![regexp $number $value] || $value <= 0} {
        error "$name is not a positive voltage: $value"
    }
    return $value
}

# Return the netlist named on the command line, or SIGNOFF_NETLIST without one.
proc bench::netlist {given} {
    if {$given eq ""} { set given [setting SIGNOFF_NETLIST] }
    return [file normalize $given]
}

# Return the corner's seed from SIGNOFF_SEED, or FALLBACK without one.
proc bench::seed {fallback} {
    global env
    if {![info exists env(SIGNOFF_SEED)] || [string trim $env(SIGNOFF_SEED)] eq ""} {
        return $fallback
    }
    set value [string trim $env(SIGNOFF_SEED)]
    if {![string is integer -strict $value]} { error "SIGNOFF_SEED is not an integer: $value" }
    return $value
}

# Return the port list of CELL's .subckt line in the netlist text.
proc bench::ports {text cell} {
    regsub -all {\n\+} $text { } joined
    foreach line [split $joined \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]
                && [string equal -nocase [lindex $words 1] $cell]} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                lappend ports $word
            }
            return $ports
        }
    }
    error "no .subckt $cell in the netlist"
}

# Run ngspice on DECK in FOLDER with one thread and return its output.
proc bench::simulate {folder deck} {
    global env
    set env(OMP_NUM_THREADS) 1
    set log [file join $folder [file rootname $deck].log]
    file delete $log
    set status [catch {exec -ignorestderr sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} sh $folder $deck [file tail $log]} message]
    if {$status} {
        error "ngspice failed ($message), see $log"
    }
    if {![file exists $log]} { error "ngspice wrote no output, $log is missing" }
    set text [read_text $log]
    if {[regexp -line {^Error:?\s.*$} $text problem]} {
        error "ngspice reported '$problem', see $log"
    }
    return $text
}

# Read the figures that a deck echoes as "PREFIX name = value".
proc bench::parse {log prefix names} {
    variable number
    set found {}
    foreach line [split $log \n] {
        if {![regexp "^$prefix\\s+(\\S+)\\s*=\\s*(.*)\$" $line -> name value]} continue
        set value [string trim $value]
        if {![regexp $number $value]} {
            error "figure $name is not a number: '$value'"
        }
        if {[dict exists $found $name]} { error "figure $name is printed twice" }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} { error "figure $name is missing from the ngspice output" }
    }
    return $found
}
