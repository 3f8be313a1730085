# Time-step agreement of the power-up cases

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] steps.tcl]
set work [file join $root build tests steps_ramps]

# power-up cases: the ladder with VBIAS floating, the worst of the three
puts "steps: simulating plest_lsup24_1 and plest_tapladder_1 schematics at tt, 25 C, VDD 2.64 V, VBIAS floating"
set ramp_runs {}
foreach divisor $divisors {
    set folder [file join $work ramps_$divisor]
    set settings [corner_environment $folder typ 25 $ladder {SIGNOFF_VDD24 2.64}]
    dict set ramp_runs $divisor [with_environment $settings {
        ramp_case $folder $divisor floating
    }]
}
lassign [compare_worst "power-up, VBIAS floating" $ramp_runs] ramp_difference ramp_ratio
set bias_difference 0.0
foreach position {3 4} name {low high} {
    set first [lindex [dict get $ramp_runs 1] $position]
    set second [lindex [dict get $ramp_runs 4] $position]
    puts [format "steps: VBIAS %s %.5f V, %.5f V at a quarter of the step" $name $first $second]
    set bias_difference [expr {max($bias_difference, abs($first - $second))}]
}

test steps-ramps-agreement {the power-up bench's worst device agrees with a quarter step within 1 mV} -body {
    expr {$ramp_difference <= $agreement_v}
} -result 1

test steps-ramps-bias {the power-up bench's VBIAS extremes agree with a quarter step within 1 mV} -body {
    expr {$bias_difference <= $agreement_v}
} -result 1

test steps-ramps-finer {the quarter-step power-up run takes at least three times the points} -body {
    expr {$ramp_ratio >= $least_ratio}
} -result 1

cleanupTests
