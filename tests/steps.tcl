# Shared setup of the time-step tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench results.tcl]
source [file join $root bench stress.tcl]

set pdk [file join $env(PDK_ROOT) ihp-sg13g2]
set ladder [file join $root cells plest_lsup24_1 plest_lsup24_1.cdl]
set clamp [file join $root cells plest_tapladder_1 plest_tapladder_1.cdl]

# The bench's own step and a quarter of it
set divisors {1 4}
set agreement_v 1e-3
set agreement_ps 0.5
set least_ratio 3.0

source [file join $root tcl files.tcl]
namespace import ::files::*

# Write a corner's header in FOLDER at TEMP and return the bench environment.
proc corner_environment {folder corner temp netlist changes} {
    global pdk
    set header [results::prepare $folder $corner $pdk]
    regsub -line {^\.temp .*$} [read_text $header] ".temp $temp" text
    write_text $header $text
    set settings [results::environment [file tail [file rootname $netlist]] $corner $netlist $folder $header $pdk]
    return [dict merge $settings [list SIGNOFF_TEMP $temp] $changes]
}

# Run SCRIPT with the variables of SETTINGS set, and restore them after.
proc with_environment {settings script} {
    global env
    set saved {}
    foreach key [concat [dict keys $settings] SPICE_USERINIT_DIR] {
        if {[info exists env($key)]} { dict set saved $key $env($key) }
    }
    unset -nocomplain env(SPICE_USERINIT_DIR)
    foreach {key value} $settings { set env($key) $value }
    set status [catch {uplevel 1 $script} result options]
    foreach key [concat [dict keys $settings] SPICE_USERINIT_DIR] {
        if {[dict exists $saved $key]} {
            set env($key) [dict get $saved $key]
        } else {
            unset -nocomplain env($key)
        }
    }
    return -options $options $result
}

# Load the ladder shifter and its bench connection at the current corner.
proc ladder_setup {folder} {
    global ladder
    lassign [stress::load $ladder] cell ports devices copy
    set connection [stress::connect $cell $ports]
    set levels [stress::levels [dict get $connection roles]]
    write_text [file join $folder stress_cell.spice] $copy
    set devices [stress::attach $devices xdut $cell $ports [dict get $connection nodes]]
    return [list $cell $ports $devices $connection $levels]
}

# Run one stress case of the ladder shifter and return {worst rows}.
proc stress_case {folder divisor slew load case} {
    set stress::divisor $divisor
    lassign [ladder_setup $folder] cell ports devices connection levels
    lassign [stress::measures $devices] saved lines
    set deck [stress::transient_deck $cell [file join $folder header.spice] [file join $folder stress_cell.spice] \
        $connection $levels $slew $load $saved $lines]
    lassign [stress::run $folder stress_$case $deck] found rows
    stress::check_settled $found [stress::probes $saved [stress::node [dict get $connection roles] output]] \
        [stress::spans [stress::timing $cell $slew $load]] $case
    return [list [stress::reduce [stress::collect $found $devices $case]] $rows $devices]
}

# Run one power-up case of the ladder shifter beside its clamp and return
# {worst rows devices low high}.
proc ramp_case {folder divisor case} {
    global clamp
    set stress::divisor $divisor
    lassign [ladder_setup $folder] cell ports devices connection levels
    lassign [stress::load $clamp] clamp_cell clamp_ports clamp_devices clamp_copy
    set clamp_nodes [stress::clamp_nodes $clamp_cell $clamp_ports $cell $ports $connection]
    write_text [file join $folder stress_clamp.spice] $clamp_copy
    set devices [concat $devices [stress::attach $clamp_devices xclamp $clamp_cell $clamp_ports $clamp_nodes]]
    lassign [stress::measures $devices] saved lines
    set copies [list [file join $folder stress_cell.spice] [file join $folder stress_clamp.spice]]
    set deck [stress::ramp_deck $case $cell $clamp_cell [file join $folder header.spice] $copies $connection \
        $clamp_nodes $levels $saved $lines]
    lassign [stress::run $folder stress_$case $deck] found rows
    set roles [dict get $connection roles]
    stress::check_settled $found [stress::probes [concat $saved [list "v([stress::node $roles half])"]] \
        [stress::node $roles output]] [stress::ramp_spans [stress::ramp_timing]] $case
    return [list [stress::reduce [stress::collect $found $devices $case]] $rows $devices \
        [lindex [dict get $found stress_bias_low] 0] [lindex [dict get $found stress_bias_high] 0]]
}

# Name the device and pair of the largest gate or drain-source value.
proc worst_pair {worst devices} {
    set best {}
    set largest -1e9
    dict for {index pairs} $worst {
        foreach pair {gs gd ds gb} {
            set value [lindex [dict get $pairs $pair] 0]
            if {$value > $largest} {
                set largest $value
                set best [list $index $pair]
            }
        }
    }
    lassign $best index pair
    return [list $index $pair [dict get [lindex $devices $index] name]]
}

# Compare the bench's step with a quarter of it at the coarse run's worst
# device, and return {difference ratio} with the difference in volts.
proc compare_worst {label runs} {
    lassign [dict get $runs 1] coarse coarse_rows devices
    lassign [dict get $runs 4] fine fine_rows
    lassign [worst_pair $coarse $devices] index pair name
    set first [lindex [dict get $coarse $index $pair] 0]
    set second [lindex [dict get $fine $index $pair] 0]
    puts [format "steps: %s, worst %s %s: %.5f V in %d points, %.5f V in %d points at a quarter of the step" \
        $label $name $pair $first $coarse_rows $second $fine_rows]
    return [list [expr {abs($first - $second)}] [expr {double($fine_rows) / $coarse_rows}]]
}

