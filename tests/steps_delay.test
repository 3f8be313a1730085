# Time-step agreement of the delay bench

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] steps.tcl]
set work [file join $root build tests steps_delay]

# delay bench: the ladder's slowest falling edge, ss at -40 C with VDD 1.944 V
puts "steps: simulating plest_lsup24_1's schematic at ss, -40 C, VDD 1.944 V, 50 ps and 10 fF"
set delay_runs {}
foreach divisor $divisors {
    set folder [file join $work delay_$divisor]
    set settings [corner_environment $folder slow -40 $ladder {SIGNOFF_VDD24 1.944}]
    set status [with_environment $settings {
        catch {exec [info nameofexecutable] [file join $root bench delay.tcl] -netlist $ladder \
            -step_divisor $divisor 2>@1} output
    }]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    set rows ?
    regexp {No\. of Data Rows\s*:\s*(\d+)} [read_text [file join $folder delay.log]] -> rows
    dict set delay_runs $divisor [list $status $figures $rows]
    puts "steps: delay at divisor $divisor, status $status, [dict get [dict merge {rise_ps ? fall_ps ?} $figures] rise_ps] ps rise,\
        [dict get [dict merge {rise_ps ? fall_ps ?} $figures] fall_ps] ps fall in $rows points"
}

test steps-delay-runs {both delay runs give figures} -body {
    lmap divisor $divisors { list [lindex [dict get $delay_runs $divisor] 0] [dict exists [lindex [dict get $delay_runs $divisor] 1] fall_ps] }
} -result {{0 1} {0 1}}

test steps-delay-agreement {the delay bench's rise and fall agree with a quarter step within 0.5 ps} -body {
    set coarse [lindex [dict get $delay_runs 1] 1]
    set fine [lindex [dict get $delay_runs 4] 1]
    lmap edge {rise_ps fall_ps} { expr {abs([dict get $coarse $edge] - [dict get $fine $edge]) <= $agreement_ps} }
} -result {1 1}

test steps-delay-finer {the quarter-step delay run takes at least three times the points} -body {
    expr {double([lindex [dict get $delay_runs 4] 2]) / [lindex [dict get $delay_runs 1] 2] >= $least_ratio}
} -result 1

cleanupTests
