# Time-step agreement of the stress bench

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] steps.tcl]
set work [file join $root build tests steps_stress]

# stress bench: the ladder's worst case, 18.6 ps with 300 fF at +10%
puts "steps: simulating plest_lsup24_1's schematic at tt, 25 C, VDD 2.64 V, 18.6 ps and 300 fF"
set stress_runs {}
foreach divisor $divisors {
    set folder [file join $work stress_$divisor]
    set settings [corner_environment $folder typ 25 $ladder {SIGNOFF_VDD24 2.64}]
    dict set stress_runs $divisor [with_environment $settings {
        stress_case $folder $divisor 18.6e-12 300e-15 18.6ps_300fF
    }]
}
lassign [compare_worst "stress, 18.6 ps and 300 fF" $stress_runs] stress_difference stress_ratio

test steps-stress-agreement {the stress bench's worst device agrees with a quarter step within 1 mV} -body {
    expr {$stress_difference <= $agreement_v}
} -result 1

test steps-stress-finer {the quarter-step stress run takes at least three times the points} -body {
    expr {$stress_ratio >= $least_ratio}
} -result 1

cleanupTests
