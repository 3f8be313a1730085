# Input threshold bench

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval threshold {
    namespace import ::bench::*
    variable cell plest_lsdn12_1
    variable step 0.001
}

proc threshold::fail {message} {
    puts stderr "threshold: $message"
    exit 1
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
    return [bench::parse $log threshold_figure {rising falling}]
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
    set nodes [connect [ports [read_text $netlist] $cell]]
    write_text [file join $folder threshold.sp] [deck $header $netlist $nodes $vdd $vddh]

    # run ngspice on one thread
    set text [simulate $folder threshold.sp]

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
