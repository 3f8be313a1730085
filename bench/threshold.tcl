# Input threshold bench

namespace eval threshold {
    variable cell plest_lsdn12_1
    variable step 0.001
}

proc threshold::fail {message} {
    puts stderr "threshold: $message"
    exit 1
}

proc threshold::setting {name} {
    global env
    if {![info exists env($name)] || [string trim $env($name)] eq ""} {
        error "$name is not set"
    }
    return [string trim $env($name)]
}

proc threshold::voltage {name} {
    set value [setting $name]
    if {![string is double -strict $value] || $value <= 0} {
        error "$name is not a positive voltage: $value"
    }
    return $value
}

# Return the port list of CELL's .subckt line in the netlist text.
proc threshold::ports {text cell} {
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

# Map each port onto a bench node.
proc threshold::connect {ports} {
    set nodes {}
    foreach port $ports {
        switch -- [string toupper $port] {
            A { lappend nodes input }
            Y { lappend nodes output }
            VDD { lappend nodes supply }
            VSS { lappend nodes 0 }
            default { error "unexpected port $port" }
        }
    }
    foreach needed {input output supply 0} {
        if {$needed ni $nodes} { error "port for node $needed is missing" }
    }
    return $nodes
}

proc threshold::deck {header netlist nodes vdd vddh} {
    variable cell
    variable step
    set half [expr {$vdd / 2.0}]
    return [join [list \
        "* threshold bench $cell" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "XDUT $nodes $cell" \
        "VSUPPLY supply 0 $vdd" \
        "VINPUT input 0 0" \
        ".control" \
        "set num_threads=1" \
        "dc VINPUT 0 $vddh $step" \
        "meas dc rising when v(output)=$half rise=1" \
        "echo threshold_figure rising = \$&rising" \
        "dc VINPUT $vddh 0 -$step" \
        "meas dc falling when v(output)=$half fall=1" \
        "echo threshold_figure falling = \$&falling" \
        ".endc" \
        ".end"] \n]\n
}

# Read the two thresholds from ngspice's output.
proc threshold::parse {log} {
    set found {}
    foreach line [split $log \n] {
        if {![regexp {^threshold_figure\s+(\S+)\s*=\s*(.*)$} $line -> name value]} continue
        set value [string trim $value]
        if {![string is double -strict $value]} {
            error "figure $name is not a number: '$value'"
        }
        if {[dict exists $found $name]} { error "figure $name is printed twice" }
        dict set found $name $value
    }
    foreach name {rising falling} {
        if {![dict exists $found $name]} { error "figure $name is missing from the ngspice output" }
    }
    return $found
}

# Reduce the two sweeps to the figures that the spec judges.
proc threshold::figures {found vddh} {
    set rising [dict get $found rising]
    set falling [dict get $found falling]
    foreach value [list $rising $falling] {
        if {$value <= 0 || $value >= $vddh} {
            error "threshold $value V lies outside the sweep from 0 to $vddh V"
        }
    }
    return [list \
        threshold_v [expr {($rising + $falling) / 2.0}] \
        threshold_low_v [expr {min($rising, $falling)}] \
        threshold_high_v [expr {max($rising, $falling)}] \
        threshold_rising_v $rising \
        threshold_falling_v $falling]
}

proc threshold::main {} {
    variable cell
    global env

    # read the corner
    set folder [setting SIGNOFF_DIR]
    set header [file normalize [setting SIGNOFF_HEADER]]
    set netlist [file normalize [setting SIGNOFF_NETLIST]]
    set vdd [voltage SIGNOFF_VDD]
    set vddh [voltage SIGNOFF_VDDH]
    puts "threshold: $cell at corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : {?}}], VDD $vdd V, input swept to $vddh V"

    # write the deck
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set nodes [connect [ports $text $cell]]
    file mkdir $folder
    set handle [open [file join $folder threshold.sp] w]
    puts -nonewline $handle [deck $header $netlist $nodes $vdd $vddh]
    close $handle

    # run ngspice on one thread
    set env(OMP_NUM_THREADS) 1
    set log [file join $folder threshold.log]
    set status [catch {exec -ignorestderr sh -c {cd "$1" && exec ngspice -b threshold.sp > threshold.log 2>&1} sh $folder} message]
    if {$status} {
        error "ngspice failed ($message), see $log"
    }
    if {![file exists $log]} { error "ngspice wrote no output, $log is missing" }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^Error:?\s.*$} $text problem]} {
        error "ngspice reported '$problem', see $log"
    }

    # print the figures
    foreach {name value} [figures [parse $text] $vddh] {
        puts "$name = [format %.4f $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch threshold::main message]} {
        threshold::fail $message
    }
}
