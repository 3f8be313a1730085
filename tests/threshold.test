# Input threshold bench

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set bench [file join $root bench threshold.tcl]
set work [file join $root build tests threshold]
source $bench

source [file join $root tcl files.tcl]
namespace import ::files::*

# Run the bench in its own folder and return {status stdout stderr}.
proc run_bench {name settings {path ""}} {
    global env bench work
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    dict set settings SIGNOFF_DIR $folder
    if {$path ne ""} { dict set settings PATH $path:$env(PATH) }

    # set the variables one by one, because unsetting the whole env array unlinks it
    set saved {}
    foreach {key value} $settings {
        if {[info exists env($key)]} { dict set saved $key $env($key) }
        set env($key) $value
    }
    set status [catch {exec tclsh $bench 2> [file join $folder stderr.txt]} output]
    foreach key [dict keys $settings] {
        if {[dict exists $saved $key]} {
            set env($key) [dict get $saved $key]
        } else {
            unset env($key)
        }
    }
    return [list $status $output [string trim [read_text [file join $folder stderr.txt]]]]
}

# Write an ngspice stand-in that prints CASE and exits with CODE.
proc fake_ngspice {name case code} {
    global work
    set folder [file join $work fake $name]
    set script "#!/bin/sh\n"
    if {$case ne ""} { append script "cat '$case'\n" }
    append script "exit $code\n"
    write_text [file join $folder ngspice] $script
    file attributes [file join $folder ngspice] -permissions 0755
    return $folder
}

# prepare the typical corner
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set models [file join $kit libs.tech ngspice models]
set spiceinit [file join $work spiceinit]
file mkdir $spiceinit
set init [read_text [file join $kit libs.tech ngspice .spiceinit]]
write_text [file join $spiceinit .spiceinit] [string map [list {$PDK_ROOT/$PDK} $kit] $init]
write_text [file join $work header.spice] [join [list \
    "* typ" \
    ".lib $models/cornerMOSlv.lib mos_tt" \
    ".lib $models/cornerMOShv.lib mos_tt" \
    ".temp 25" ""] \n]

# convert the schematic's devices into subcircuit calls
set schematic [read_text [file join $root cells plest_lsdn12_1 plest_lsdn12_1.cdl]]
regsub -all -line {^M} $schematic {XM} netlist
write_text [file join $work cells.spice] $netlist

set typical [list \
    SIGNOFF_HEADER [file join $work header.spice] \
    SIGNOFF_NETLIST [file join $work cells.spice] \
    SIGNOFF_CORNER typ SIGNOFF_VDD 1.2 SIGNOFF_VDDH 3.3 \
    SPICE_USERINIT_DIR $spiceinit]

# check the parts
test threshold-parse {both figures are read} -body {
    threshold::parse [read_text [file join $cases threshold_good.txt]]
} -result {rising 0.638125 falling 0.637481}

test threshold-parse-garbled {a garbled figure fails} -body {
    threshold::parse [read_text [file join $cases threshold_garbled.txt]]
} -returnCodes error -result {figure rising is not a number: '0.63#8125'}

test threshold-parse-missing {a missing figure fails} -body {
    threshold::parse [read_text [file join $cases threshold_truncated.txt]]
} -returnCodes error -result {figure rising is missing from the ngspice output}

test threshold-parse-twice {a figure printed twice fails} -body {
    set text [read_text [file join $cases threshold_good.txt]]
    threshold::parse "$text\nthreshold_figure falling = 0.5\n"
} -returnCodes error -result {figure falling is printed twice}

test threshold-order-rising-low {the rising sweep lower} -body {
    set figures [threshold::figures {rising 0.60 falling 0.62} 3.3]
    list [dict get $figures threshold_low_v] [dict get $figures threshold_high_v] \
        [format %.2f [dict get $figures threshold_v]]
} -result {0.6 0.62 0.61}

test threshold-order-falling-low {the falling sweep lower} -body {
    set figures [threshold::figures {rising 0.62 falling 0.60} 3.3]
    list [dict get $figures threshold_low_v] [dict get $figures threshold_high_v] \
        [format %.2f [dict get $figures threshold_v]]
} -result {0.6 0.62 0.61}

test threshold-inside-sweep {a threshold just inside the sweep is kept} -body {
    dict get [threshold::figures {rising 3.299 falling 0.001} 3.3] threshold_high_v
} -result 3.299

test threshold-above-sweep {a threshold just past the sweep's top fails} -body {
    threshold::figures {rising 0.62 falling 3.301} 3.3
} -returnCodes error -result {threshold 3.301 V lies outside the sweep from 0 to 3.3 V}

test threshold-below-sweep {a threshold just below 0 V fails} -body {
    threshold::figures {rising -0.001 falling 0.62} 3.3
} -returnCodes error -result {threshold -0.001 V lies outside the sweep from 0 to 3.3 V}

test threshold-ports {ports are read across continuation lines} -body {
    set ports [threshold::ports [read_text [file join $cases threshold_netlist.spice]] plest_lsdn12_1]
    list $ports [threshold::connect $ports]
} -result {{VSS A Y VDD} {0 input output supply}}

test threshold-ports-absent {a netlist without the cell fails} -body {
    threshold::ports [read_text [file join $cases threshold_netlist.spice]] plest_lsdn12_2
} -returnCodes error -result {no .subckt plest_lsdn12_2 in the netlist}

test threshold-ports-unexpected {an unknown port fails} -body {
    threshold::connect {A Y VDD VSS ISO}
} -returnCodes error -result {unexpected port ISO}

test threshold-ports-short {a missing port fails} -body {
    threshold::connect {A VDD VSS}
} -returnCodes error -result {port for node output is missing}

test threshold-voltage-garbled {a supply with a unit attached fails} -body {
    set env(THRESHOLD_TEST_SUPPLY) 3.3V
    threshold::voltage THRESHOLD_TEST_SUPPLY
} -cleanup {
    unset env(THRESHOLD_TEST_SUPPLY)
} -returnCodes error -result {THRESHOLD_TEST_SUPPLY is not a positive voltage: 3.3V}

test threshold-voltage-missing {a missing supply fails} -body {
    threshold::voltage THRESHOLD_TEST_SUPPLY
} -returnCodes error -result {THRESHOLD_TEST_SUPPLY is not set}

# run the bench on broken simulator output
test threshold-run-garbled {garbled ngspice output fails the run} -body {
    set folder [fake_ngspice garbled [file join $cases threshold_garbled.txt] 0]
    lassign [run_bench garbled $typical $folder] status output message
    list $status $message
} -result {1 {threshold: figure rising is not a number: '0.63#8125'}}

test threshold-run-truncated {ngspice output without figures fails the run} -body {
    set folder [fake_ngspice truncated [file join $cases threshold_truncated.txt] 0]
    lassign [run_bench truncated $typical $folder] status output message
    list $status $message
} -result {1 {threshold: figure rising is missing from the ngspice output}}

test threshold-run-silent {no ngspice output at all fails the run} -body {
    set folder [fake_ngspice silent "" 0]
    lassign [run_bench silent $typical $folder] status output message
    list $status $message
} -result {1 {threshold: figure rising is missing from the ngspice output}}

test threshold-run-measure {a failed measurement fails the run} -body {
    set folder [fake_ngspice measure [file join $cases threshold_failed_measure.txt] 0]
    lassign [run_bench measure $typical $folder] status output message
    list $status $message
} -match glob -result {1 {threshold: ngspice reported 'Error: measure  rising *}}

test threshold-run-crash {an ngspice crash fails the run} -body {
    set folder [fake_ngspice crash [file join $cases threshold_good.txt] 3]
    lassign [run_bench crash $typical $folder] status output message
    list $status $message
} -match glob -result {1 {threshold: ngspice failed (*}}

test threshold-run-unset {a missing input supply fails the run} -body {
    lassign [run_bench unset [dict replace $typical SIGNOFF_VDDH ""]] status output message
    list $status $message
} -result {1 {threshold: SIGNOFF_VDDH is not set}}

# measure the schematic and check it with a second simulation
puts "threshold: simulating plest_lsdn12_1 at tt, 25 C"
lassign [run_bench schematic $typical] status output message
set measured {}
foreach line [split $output \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set measured $name $value }
}
puts "threshold: bench gave [dict get [dict merge {threshold_v none} $measured] threshold_v] V"

test threshold-schematic {the bench measures the schematic} -body {
    list $status [lsort [dict keys $measured]]
} -result {0 {threshold_falling_v threshold_high_v threshold_low_v threshold_rising_v threshold_v}}

test threshold-schematic-order {the threshold lies between its lower and higher sweep} -body {
    expr {[dict get $measured threshold_low_v] <= [dict get $measured threshold_v]
        && [dict get $measured threshold_v] <= [dict get $measured threshold_high_v]}
} -result 1

# Simulate the same cell with a slow ramp and with operating points just off the threshold.
proc second_opinion {threshold} {
    global work spiceinit
    set folder [file join $work second]
    file delete -force $folder
    write_text [file join $folder second.sp] [join [list \
        "* second opinion on the threshold" \
        ".include [file join $work header.spice]" \
        ".include [file join $work cells.spice]" \
        "XDUT input output supply 0 plest_lsdn12_1" \
        "VSUPPLY supply 0 1.2" \
        "VINPUT input 0 pwl(0 0 1m 3.3)" \
        ".control" \
        "set num_threads=1" \
        "tran 100n 1m 0 100n" \
        "meas tran ramp find v(input) when v(output)=0.6 rise=1" \
        "echo second ramp = \$&ramp" \
        "alter VINPUT dc = [expr {$threshold - 0.010}]" \
        "op" \
        "echo second below = \$&v(output)" \
        "alter VINPUT dc = [expr {$threshold + 0.010}]" \
        "op" \
        "echo second above = \$&v(output)" \
        ".endc" ".end" ""] \n]
    exec sh -c {cd "$1" && SPICE_USERINIT_DIR="$2" exec ngspice -b second.sp > second.log 2>&1} sh $folder $spiceinit
    set found {}
    foreach line [split [read_text [file join $folder second.log]] \n] {
        if {[regexp {^second (\w+) = (\S+)$} $line -> name value]} { dict set found $name $value }
    }
    return $found
}

test threshold-second-opinion {a slow ramp and two operating points agree with the bench} -body {
    set threshold [dict get $measured threshold_v]
    puts "threshold: checking $threshold V with a 1 ms ramp"
    set found [second_opinion $threshold]
    puts "threshold: ramp [dict get $found ramp] V, output [dict get $found below] V below and [dict get $found above] V above"
    list [expr {abs([dict get $found ramp] - $threshold) < 0.002}] \
        [expr {[dict get $found below] < 0.12}] \
        [expr {[dict get $found above] > 1.08}]
} -result {1 1 1}

cleanupTests
