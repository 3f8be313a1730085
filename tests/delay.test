# Delay and leakage bench

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set bench [file join $root bench delay.tcl]
set work [file join $root build tests delay]
source [file join $root bench results.tcl]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Run the bench at the typical corner in its own folder and return {status stdout stderr}.
proc run_bench {name netlist {arguments {}} {changes {}} {path ""}} {
    global env bench work root
    set folder [file join $work $name]
    set header [results::prepare $folder typ [file join $env(PDK_ROOT) ihp-sg13g2]]
    set settings [results::environment [file tail [file rootname $netlist]] typ $netlist $folder $header \
        [file join $env(PDK_ROOT) ihp-sg13g2]]
    set settings [dict merge $settings $changes]
    if {$path ne ""} { dict set settings PATH $path:$env(PATH) }

    # set the variables one by one, because unsetting the whole env array unlinks it
    set saved {}
    foreach key [concat [dict keys $settings] SPICE_USERINIT_DIR] {
        if {[info exists env($key)]} { dict set saved $key $env($key) }
    }
    unset -nocomplain env(SPICE_USERINIT_DIR)
    foreach {key value} $settings { set env($key) $value }
    set status [catch {exec tclsh $bench {*}$arguments 2> [file join $folder stderr.txt]} output]
    foreach key [concat [dict keys $settings] SPICE_USERINIT_DIR] {
        if {[dict exists $saved $key]} {
            set env($key) [dict get $saved $key]
        } else {
            unset -nocomplain env($key)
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

# Return the figures printed as "name = value".
proc printed {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set found $name $value }
    }
    return $found
}

# Measurements of a buffer at 1.2 V, with input edges from 100 ps and 3.583 ns
proc buffer {args} {
    return [dict merge {
        input_rise 1.4e-10 input_fall 3.64e-09
        output_rise 2.4e-10 output_fall 3.84e-09
        output_before 0.0 output_between 1.2 output_after 0.0
        supply_low -4e-11 supply_high -2e-11} $args]
}

proc inverter {args} {
    return [dict merge [buffer output_before 1.2 output_between 0.0 output_after 1.2 \
        output_rise 3.71e-09 output_fall 1.9e-10] $args]
}

proc rounded {figures} {
    set result {}
    foreach {name value} $figures { lappend result $name [format %.4g $value] }
    return $result
}

set netlist [file join $root build extracted plest_lsdn12_1.spice]
set slew 50e-12
set load 10e-15

# check the parts
test delay-parse {every figure is read} -body {
    dict get [delay::parse [read_text [file join $cases delay_good.txt]]] output_fall
} -result 3.87395E-09

test delay-parse-garbled {a garbled figure fails} -body {
    delay::parse [read_text [file join $cases delay_garbled.txt]]
} -returnCodes error -result {figure output_fall is not a number: '3.87#395E-09'}

test delay-parse-nan {a figure that is not finite fails} -body {
    delay::parse [read_text [file join $cases delay_nan.txt]]
} -returnCodes error -result {figure supply_high is not a number: 'nan'}

test delay-parse-truncated {output cut before the leakage sweep fails} -body {
    delay::parse [read_text [file join $cases delay_truncated.txt]]
} -returnCodes error -result {figure supply_low is missing from the ngspice output}

test delay-figures {a buffer's figures} -body {
    rounded [delay::figures [buffer] 1.2 $slew $load]
} -result {rise_ps 100 fall_ps 200 delay_ps 200 distortion_ps -100 distortion_abs_ps 100 leakage_vdd_low_pa 40 leakage_vdd_high_pa 20 leakage_vdd_worst_pa 40}

test delay-larger-fall {the larger delay is the fall} -body {
    set figures [delay::figures [buffer output_rise 2.0e-10 output_fall 3.94e-09] 1.2 $slew $load]
    format %.1f [dict get $figures delay_ps]
} -result 300.0

test delay-larger-rise {the larger delay is the rise} -body {
    set figures [delay::figures [buffer output_rise 4.4e-10 output_fall 3.74e-09] 1.2 $slew $load]
    list [format %.1f [dict get $figures delay_ps]] [format %.1f [dict get $figures distortion_abs_ps]]
} -result {300.0 200.0}

test delay-worst-low {the worst leakage is with the input low} -body {
    dict get [rounded [delay::figures [buffer supply_low -5e-11 supply_high -3e-11] 1.2 $slew $load]] leakage_vdd_worst_pa
} -result 50

test delay-worst-high {the worst leakage is with the input high} -body {
    dict get [rounded [delay::figures [buffer supply_low -3e-11 supply_high -5e-11] 1.2 $slew $load]] leakage_vdd_worst_pa
} -result 50

test delay-inverter {an inverter's rise follows the falling input} -body {
    set figures [rounded [delay::figures [inverter] 1.2 $slew $load]]
    list [dict get $figures rise_ps] [dict get $figures fall_ps]
} -result {70 50}

test delay-start-inside {an output starting just inside 10% of VDD is taken as low} -body {
    dict get [rounded [delay::figures [buffer output_before 0.119] 1.2 $slew $load]] rise_ps
} -result 100

test delay-start-past {an output starting just past 10% of VDD fails} -body {
    delay::figures [buffer output_before 0.121] 1.2 $slew $load
} -returnCodes error -result {output starts at 0.121 V, more than 10% of VDD from either rail}

test delay-start-high-past {an output starting just below 90% of VDD fails} -body {
    delay::figures [inverter output_before 1.079] 1.2 $slew $load
} -returnCodes error -result {output starts at 1.079 V, more than 10% of VDD from either rail}

test delay-settle-inside {an edge settling just inside 10% of VDD is kept} -body {
    dict get [rounded [delay::figures [buffer output_between 1.081] 1.2 $slew $load]] fall_ps
} -result 200

test delay-settle-past {an edge settling just past 10% of VDD fails} -body {
    delay::figures [buffer output_between 1.079] 1.2 $slew $load
} -returnCodes error -result {output sits at 1.079 V after the first input edge, not within 0.12 V of 1.2 V}

test delay-return-past {a second edge that does not return fails} -body {
    delay::figures [inverter output_after 1.079] 1.2 $slew $load
} -returnCodes error -result {output sits at 1.079 V after the second input edge, not within 0.12 V of 1.2 V}

test delay-window-inside {an output edge just before the next input edge is kept} -body {
    set fall [dict get [delay::timing $slew $load] fall]
    set figures [delay::figures [buffer output_rise [expr {$fall - 1e-13}]] 1.2 $slew $load]
    format %.1f [dict get $figures rise_ps]
} -result [format %.1f [expr {([dict get [delay::timing $slew $load] fall] - 1e-13 - 1.4e-10) * 1e12}]]

test delay-window-past {an output edge just after the next input edge fails} -body {
    set fall [dict get [delay::timing $slew $load] fall]
    delay::figures [buffer output_rise [expr {$fall + 1e-13}]] 1.2 $slew $load
} -returnCodes error -result {output rise edge at 3.5834e-09 s lies outside its window from 1e-10 to 3.5833e-09 s}

test delay-window-early {an output edge before its input edge starts fails} -body {
    delay::figures [inverter output_fall 0.99e-10] 1.2 $slew $load
} -returnCodes error -result {output fall edge at 9.9e-11 s lies outside its window from 1e-10 to 3.5833e-09 s}

test delay-leakage-tiny {a leakage just above zero is kept} -body {
    dict get [rounded [delay::figures [buffer supply_high -1e-18] 1.2 $slew $load]] leakage_vdd_high_pa
} -result 1e-06

test delay-leakage-zero {a leakage of zero fails} -body {
    delay::figures [buffer supply_high 0.0] 1.2 $slew $load
} -returnCodes error -result {VDD supplies no current with the input high: 0 pA}

test delay-leakage-reversed {a current into the supply fails} -body {
    delay::figures [buffer supply_low 1e-18] 1.2 $slew $load
} -returnCodes error -result {VDD supplies no current with the input low: -1e-06 pA}

test delay-options {slew and load are read in ps and fF} -body {
    set options [delay::options {-slew_ps 63.3 -load_ff 17.3}]
    list [format %.4g [dict get $options slew]] [format %.4g [dict get $options load]]
} -result {6.33e-11 1.73e-14}

test delay-options-zero {a slew of zero fails} -body {
    delay::options {-slew_ps 0}
} -returnCodes error -result {-slew_ps needs a positive number, not '0'}

test delay-options-garbled {a load with a unit attached fails} -body {
    delay::options {-load_ff 17.3f}
} -returnCodes error -result {-load_ff needs a positive number, not '17.3f'}

test delay-options-unknown {an unknown option fails} -body {
    delay::options {-slope 50}
} -returnCodes error -result {unknown option -slope}

test delay-top {the top cell is found above its subcell} -body {
    set text [read_text [file join $cases delay_hierarchy.spice]]
    set cell [delay::top $text]
    list $cell [delay::ports $text $cell] [delay::connect [delay::ports $text $cell]]
} -result {part_buf {X A VDD VSS} {output input supply 0}}

test delay-top-two {a netlist with two top cells fails} -body {
    delay::top [read_text [file join $cases delay_two_tops.spice]]
} -returnCodes error -result {the netlist holds 2 top-level subcircuits (first_cell, second_cell), expected one}

test delay-top-none {a netlist without a subcircuit fails} -body {
    delay::top [read_text [file join $cases delay_no_subckt.spice]]
} -returnCodes error -result {the netlist holds 0 top-level subcircuits (), expected one}

test delay-ports-unexpected {an enable port fails} -body {
    delay::connect {A ISO Y VDD VSS}
} -returnCodes error -result {unexpected port ISO}

test delay-ports-missing {a cell without supply fails} -body {
    delay::connect {A Y VSS}
} -returnCodes error -result {port for node supply is missing}

test delay-ports-twice {two outputs fail} -body {
    delay::connect {A X Y VDD VSS}
} -returnCodes error -result {2 ports map onto node output}

# run the bench on broken simulator output
test delay-run-garbled {garbled ngspice output fails the run} -body {
    set folder [fake_ngspice garbled [file join $cases delay_garbled.txt] 0]
    lassign [run_bench garbled $netlist {} {} $folder] status output message
    list $status [printed $output] $message
} -result {1 {} {delay: figure output_fall is not a number: '3.87#395E-09'}}

test delay-run-truncated {ngspice output without leakage fails the run} -body {
    set folder [fake_ngspice truncated [file join $cases delay_truncated.txt] 0]
    lassign [run_bench truncated $netlist {} {} $folder] status output message
    list $status [printed $output] $message
} -result {1 {} {delay: figure supply_low is missing from the ngspice output}}

test delay-run-silent {no ngspice output at all fails the run} -body {
    set folder [fake_ngspice silent "" 0]
    lassign [run_bench silent $netlist {} {} $folder] status output message
    list $status [printed $output] $message
} -result {1 {} {delay: figure input_rise is missing from the ngspice output}}

test delay-run-measure {a failed measurement fails the run} -body {
    set folder [fake_ngspice measure [file join $cases delay_failed_measure.txt] 0]
    lassign [run_bench measure $netlist {} {} $folder] status output message
    list $status [printed $output] $message
} -match glob -result {1 {} {delay: ngspice reported 'Error: measure  output_rise  when(WHEN) : out of interval', see *}}

test delay-run-crash {an ngspice crash fails the run} -body {
    set folder [fake_ngspice crash [file join $cases delay_good.txt] 3]
    lassign [run_bench crash $netlist {} {} $folder] status output message
    list $status [printed $output] $message
} -match glob -result {1 {} {delay: ngspice failed (*}}

test delay-run-unset {a missing input level fails the run} -body {
    lassign [run_bench unset $netlist {} {SIGNOFF_VDDH ""}] status output message
    list $status [printed $output] $message
} -result {1 {} {delay: SIGNOFF_VDDH is not set}}

test delay-run-netlist {a missing netlist fails the run} -body {
    lassign [run_bench netlist [file join $work absent.spice]] status output message
    list $status [printed $output] $message
} -match glob -result {1 {} {delay: cannot read */absent.spice}}

# measure the extracted down-shifter
puts "delay: simulating plest_lsdn12_1 at tt, 25 C, 50 ps and 10 fF"
lassign [run_bench extracted $netlist] status output message
set measured [printed $output]
puts "delay: bench gave [dict get [dict merge {rise_ps none fall_ps none} $measured] rise_ps] ps rise, [dict get [dict merge {rise_ps none fall_ps none} $measured] fall_ps] ps fall"

test delay-extracted {the bench measures the extracted netlist} -body {
    list $status [lsort [dict keys $measured]] $message
} -result {0 {delay_ps distortion_abs_ps distortion_ps fall_ps leakage_vdd_high_pa leakage_vdd_low_pa leakage_vdd_worst_pa rise_ps} {}}

test delay-extracted-positive {no printed figure but the distortion is zero or negative} -body {
    set bad {}
    dict for {name value} $measured {
        if {$name ne "distortion_ps" && $value <= 0} { lappend bad $name }
    }
    set bad
} -result {}

# Return a table of CELL from the Liberty text as {index_1 index_2 rows}.
proc liberty_table {text cell table} {
    set start [string first "cell ($cell)" $text]
    if {$start < 0} { error "no cell $cell in the Liberty" }
    set start [string first "$table (" $text $start]
    set values [string first "values (" $text $start]
    set end [string first ");" $text $values]
    if {$start < 0 || $values < 0 || $end < 0} { error "no table $table for $cell" }
    set body [string range $text $start $end]
    if {![regexp {index_1 \("([^"]*)"\)} $body -> first] || ![regexp {index_2 \("([^"]*)"\)} $body -> second]} {
        error "table $table of $cell has no index"
    }
    set rows {}
    foreach {-> row} [regexp -all -inline {"([^"]*)"} [string range $text $values $end]] {
        lappend rows [split [string map {" " ""} $row] ,]
    }
    return [list [split [string map {" " ""} $first] ,] [split [string map {" " ""} $second] ,] $rows]
}

proc liberty_point {text cell table slew load} {
    lassign [liberty_table $text $cell $table] slews loads rows
    set row [lsearch -exact -real $slews $slew]
    set column [lsearch -exact -real $loads $load]
    if {$row < 0 || $column < 0} { error "no grid point at $slew ns and $load pF in $table" }
    return [expr {[lindex $rows $row $column] * 1000.0}]
}

# check it with the characteriser's second simulation
set liberty [read_text [file join $root lib plest_core_typ_1p20V_25C.lib]]
puts "delay: simulating plest_lsdn12_1 at 63.3 ps and 17.3 fF against the typical Liberty"
lassign [run_bench liberty $netlist {-slew_ps 63.3 -load_ff 17.3}] status output message
set grid [printed $output]

test delay-liberty-rise {the rise delay agrees with the Liberty's cell_rise within 2%} -body {
    set table [liberty_point $liberty plest_lsdn12_1 cell_rise 0.0633 0.0173]
    puts "delay: rise [dict get $grid rise_ps] ps, Liberty [format %.2f $table] ps"
    expr {abs([dict get $grid rise_ps] / $table - 1.0) < 0.02}
} -result 1

test delay-liberty-fall {the fall delay agrees with the Liberty's cell_fall within 2%} -body {
    set table [liberty_point $liberty plest_lsdn12_1 cell_fall 0.0633 0.0173]
    puts "delay: fall [dict get $grid fall_ps] ps, Liberty [format %.2f $table] ps"
    expr {abs([dict get $grid fall_ps] / $table - 1.0) < 0.02}
} -result 1

test delay-liberty-leakage {the leakage agrees with the Liberty's leakage_power within 2%} -body {
    set low [dict get $grid leakage_vdd_low_pa]
    set high [dict get $grid leakage_vdd_high_pa]
    set start [string first "cell (plest_lsdn12_1)" $liberty]
    set cell [string range $liberty $start [string first "\n  cell (" $liberty [expr {$start + 1}]]]
    regexp {when : "!A";\s*related_pg_pin : VDD;\s*value : ([0-9.eE+-]+);} $cell -> power_low
    regexp {when : "A";\s*related_pg_pin : VDD;\s*value : ([0-9.eE+-]+);} $cell -> power_high
    puts "delay: leakage $low and $high pA, Liberty [expr {$power_low / 1.2}] and [expr {$power_high / 1.2}] pA"
    list [expr {abs($low * 1.2 / $power_low - 1.0) < 0.02}] [expr {abs($high * 1.2 / $power_high - 1.0) < 0.02}]
} -result {1 1}

cleanupTests
