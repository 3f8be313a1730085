# Delay and leakage bench

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set bench [file join $root bench delay.tcl]
set work [file join $root build tests delay]
source [file join $root bench results.tcl]

source [file join $root tcl files.tcl]
namespace import ::files::*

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
# Each quiet reading, 1 ns before an edge or the stop, equals the reading at
# the edge unless given.
proc buffer {args} {
    set found [dict merge {
        input_rise 1.4e-10 input_fall 3.64e-09
        output_rise 2.4e-10 output_fall 3.84e-09
        output_before 0.0 output_between 1.2 output_after 0.0
        charge_vdd_first -1.5e-14 charge_vdd_second -2e-15
        supply_vdd_low -4e-11 supply_vdd_high -2e-11} $args]
    foreach {quiet level} {output_quiet_first output_between output_quiet_second output_after} {
        if {![dict exists $args $quiet]} { dict set found $quiet [dict get $found $level] }
    }
    return $found
}

proc inverter {args} {
    return [dict merge [buffer output_before 1.2 output_between 0.0 output_after 1.2 \
        output_rise 3.71e-09 output_fall 1.9e-10] $args]
}

# Measurements of a ladder shifter, VDD at 2.4 V and VBIAS at 1.2 V
proc ladder {args} {
    return [dict merge [buffer input_fall 6.0625e-08 output_fall 6.0825e-08 output_between 2.4 \
        charge_vdd_first -1.2e-13 charge_vdd_second -9e-14 \
        charge_vbias_first 4e-14 charge_vbias_second -2.5e-14 \
        supply_vdd_low -3e-10 supply_vdd_high -5e-10 \
        supply_vbias_low -1.5e-10 supply_vbias_high 2.8e-10] $args]
}

# Reduce measurements of a core cell at 1.2 V or of the ladder shifter at 2.4 V
proc core_figures {found} {
    return [delay::figures $found [delay::setup sg13g2_buf_1] {VDD 1.2} $::slew $::load]
}

proc ladder_figures {found} {
    return [delay::figures $found [delay::setup plest_lsup24_1] {VDD 2.4 VBIAS 1.2} $::slew $::load]
}

# Measurements of the isolation cell from A at 3.3 V, VDDL passing through
proc isolation {args} {
    return [dict merge [buffer input_fall 5.064e-08 output_fall 5.084e-08 output_between 3.3 \
        charge_vdd_first -4e-13 charge_vdd_second -3e-13 supply_vdd_low -3e-13 supply_vdd_high -6e-13 \
        charge_vddl_first 0.0 charge_vddl_second 0.0 supply_vddl_low 0.0 supply_vddl_high 0.0] $args]
}

proc isolation_figures {found} {
    return [delay::figures $found [delay::setup plest_isolo_1] {VDD 3.3 VDDL 1.2} $::slew $::load]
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
    set found [delay::parse [read_text [file join $cases delay_good.txt]] VDD]
    list [dict get $found output_fall] [dict get $found charge_vdd_second] [dict get $found supply_vdd_high]
} -result {3.87395E-09 -1.65278E-14 -2.11877E-11}

test delay-parse-garbled {a garbled figure fails} -body {
    delay::parse [read_text [file join $cases delay_garbled.txt]] VDD
} -returnCodes error -result {figure output_fall is not a number: '3.87#395E-09'}

test delay-parse-nan {a figure that is not finite fails} -body {
    delay::parse [read_text [file join $cases delay_nan.txt]] VDD
} -returnCodes error -result {figure supply_vdd_high is not a number: 'nan'}

test delay-parse-truncated {output cut before the leakage sweep fails} -body {
    delay::parse [read_text [file join $cases delay_truncated.txt]] VDD
} -returnCodes error -result {figure supply_vdd_low is missing from the ngspice output}

test delay-figures {a buffer's figures} -body {
    rounded [core_figures [buffer]]
} -result {rise_ps 100 fall_ps 200 delay_ps 200 distortion_ps -100 distortion_abs_ps 100 leakage_vdd_low_pa 40 leakage_vdd_high_pa 20 leakage_vdd_worst_pa 40 leakage_vdd_magnitude_pa 40 energy_vdd_rise_fj 18 energy_vdd_fall_fj 2.4}

test delay-larger-fall {the larger delay is the fall} -body {
    set figures [core_figures [buffer output_rise 2.0e-10 output_fall 3.94e-09]]
    format %.1f [dict get $figures delay_ps]
} -result 300.0

test delay-larger-rise {the larger delay is the rise} -body {
    set figures [core_figures [buffer output_rise 4.4e-10 output_fall 3.74e-09]]
    list [format %.1f [dict get $figures delay_ps]] [format %.1f [dict get $figures distortion_abs_ps]]
} -result {300.0 200.0}

test delay-worst-low {the worst leakage is with the input low} -body {
    dict get [rounded [core_figures [buffer supply_vdd_low -5e-11 supply_vdd_high -3e-11]]] leakage_vdd_worst_pa
} -result 50

test delay-worst-high {the worst leakage is with the input high} -body {
    dict get [rounded [core_figures [buffer supply_vdd_low -3e-11 supply_vdd_high -5e-11]]] leakage_vdd_worst_pa
} -result 50

test delay-inverter {an inverter's rise follows the falling input, and so does its rise energy} -body {
    set figures [rounded [core_figures [inverter]]]
    list [dict get $figures rise_ps] [dict get $figures fall_ps] [dict get $figures energy_vdd_rise_fj] [dict get $figures energy_vdd_fall_fj]
} -result {70 50 2.4 18}

test delay-start-inside {an output starting just inside 10% of VDD is taken as low} -body {
    dict get [rounded [core_figures [buffer output_before 0.119]]] rise_ps
} -result 100

test delay-start-past {an output starting just past 10% of VDD fails} -body {
    core_figures [buffer output_before 0.121]
} -returnCodes error -result {output starts at 0.121 V, more than 10% of VDD from either rail}

test delay-start-high-past {an output starting just below 90% of VDD fails} -body {
    core_figures [inverter output_before 1.079]
} -returnCodes error -result {output starts at 1.079 V, more than 10% of VDD from either rail}

test delay-settle-inside {an edge settling just inside 10% of VDD is kept} -body {
    dict get [rounded [core_figures [buffer output_between 1.081]]] fall_ps
} -result 200

test delay-settle-past {an edge settling just past 10% of VDD fails} -body {
    core_figures [buffer output_between 1.079]
} -returnCodes error -result {output sits at 1.079 V after the first input edge, not within 0.12 V of 1.2 V}

test delay-return-past {a second edge that does not return fails} -body {
    core_figures [inverter output_after 1.079]
} -returnCodes error -result {output sits at 1.079 V after the second input edge, not within 0.12 V of 1.2 V}

test delay-quiet-inside {an output that moves just under 1 mV before each edge and the stop is kept} -body {
    list [dict get [rounded [core_figures [buffer output_quiet_first 1.19901 output_quiet_second -0.00099]]] rise_ps] \
        [dict get [rounded [core_figures [inverter output_quiet_first 0.00099 output_quiet_second 1.20099]]] rise_ps]
} -result {100 70}

test delay-quiet-first {an output still rising 1.01 mV before the second input edge fails} -body {
    core_figures [buffer output_quiet_first 1.19899]
} -returnCodes error -result {output moved 1.01 mV in the 1 ns before the second input edge, more than 1.00 mV, so the cell has not settled}

test delay-quiet-stop {an output still falling 1.01 mV before the stop time fails} -body {
    core_figures [inverter output_quiet_second 1.20101]
} -returnCodes error -result {output moved 1.01 mV in the 1 ns before the stop time, more than 1.00 mV, so the cell has not settled}

test delay-window-inside {an output edge just before the next input edge is kept} -body {
    set fall [dict get [delay::timing $slew $load] fall]
    set figures [core_figures [buffer output_rise [expr {$fall - 1e-13}]]]
    format %.1f [dict get $figures rise_ps]
} -result [format %.1f [expr {([dict get [delay::timing $slew $load] fall] - 1e-13 - 1.4e-10) * 1e12}]]

test delay-window-past {an output edge just after the next input edge fails} -body {
    set fall [dict get [delay::timing $slew $load] fall]
    core_figures [buffer output_rise [expr {$fall + 1e-13}]]
} -returnCodes error -result {output rise edge at 3.5834e-09 s lies outside its window from 1e-10 to 3.5833e-09 s}

test delay-window-early {an output edge before its input edge starts fails} -body {
    core_figures [inverter output_fall 0.99e-10]
} -returnCodes error -result {output fall edge at 9.9e-11 s lies outside its window from 1e-10 to 3.5833e-09 s}

test delay-leakage-tiny {a leakage just above zero is kept} -body {
    dict get [rounded [core_figures [buffer supply_vdd_high -1e-18]]] leakage_vdd_high_pa
} -result 1e-06

test delay-leakage-zero {a leakage of zero fails} -body {
    core_figures [buffer supply_vdd_high 0.0]
} -returnCodes error -result {VDD supplies no current with the input high: 0 pA}

test delay-leakage-reversed {a current into the supply fails} -body {
    core_figures [buffer supply_vdd_low 1e-18]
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

test delay-options-divisor {a step divisor is read as a whole number} -body {
    dict get [delay::options {-step_divisor 4}] divisor
} -result 4

test delay-options-divisor-zero {a step divisor of zero fails} -body {
    delay::options {-step_divisor 0}
} -returnCodes error -result {-step_divisor needs a whole number of at least 1, not '0'}

test delay-step-deck {a divisor of 4 divides the longest step by 4 and trtol by 64} -body {
    set result {}
    foreach divisor {1 4} {
        set delay::divisor $divisor
        set deck [delay::deck sg13g2_buf_1 header.spice cell.spice {input output supply_vdd 0} {VDD 1.2} 1.2 $slew $load 1]
        lappend result [lsearch -all -inline -regexp [split $deck \n] {^(\.option|tran )}]
    }
    set delay::divisor 1
    set result
} -result {{{.option reltol=0.0001 trtol=0.0001} {tran 1e-09 7.06667e-09 0 1e-09}} {{.option reltol=0.0001 trtol=1.5625e-06} {tran 2.5e-10 7.06667e-09 0 2.5e-10}}}

test delay-top {the top cell is found above its subcell} -body {
    set text [read_text [file join $cases delay_hierarchy.spice]]
    set cell [delay::top $text]
    list $cell [delay::ports $text $cell] [delay::connect [delay::ports $text $cell] VDD]
} -result {part_buf {X A VDD VSS} {output input supply_vdd 0}}

test delay-top-two {a netlist with two top cells fails} -body {
    delay::top [read_text [file join $cases delay_two_tops.spice]]
} -returnCodes error -result {the netlist holds 2 top-level subcircuits (first_cell, second_cell), expected one}

test delay-top-none {a netlist without a subcircuit fails} -body {
    delay::top [read_text [file join $cases delay_no_subckt.spice]]
} -returnCodes error -result {the netlist holds 0 top-level subcircuits (), expected one}

test delay-ports-unexpected {an enable port fails} -body {
    delay::connect {A ISO Y VDD VSS} VDD
} -returnCodes error -result {unexpected port ISO}

test delay-ports-missing {a cell without supply fails} -body {
    delay::connect {A Y VSS} VDD
} -returnCodes error -result {port for node supply_vdd is missing}

test delay-ports-twice {two outputs fail} -body {
    delay::connect {A X Y VDD VSS} VDD
} -returnCodes error -result {2 ports map onto node output}

# check the ladder's supplies
test delay-setup-ladder {the ladder runs on VDD24 with VBIAS at half of it and its input on the core supply} -body {
    set setup [delay::setup plest_lsup24_1]
    set saved [array get env SIGNOFF_VDD*]
    array set env {SIGNOFF_VDD 1.08 SIGNOFF_VDD24 2.16}
    set levels [delay::levels $setup]
    foreach name {SIGNOFF_VDD SIGNOFF_VDD24} { unset -nocomplain env($name) }
    array set env $saved
    list [dict get $setup input] $levels
} -result {SIGNOFF_VDD {VDD 2.16 VBIAS 1.08}}

test delay-setup-core {a core cell runs on the core supply alone} -body {
    delay::setup sg13g2_buf_4
} -result {input SIGNOFF_VDD supplies {VDD {variable SIGNOFF_VDD share 1}}}

test delay-ports-ladder {the ladder's ports map onto their own supplies} -body {
    delay::connect {A Y VDD VBIAS VSS} {VDD VBIAS}
} -result {input output supply_vdd supply_vbias 0}

test delay-ports-no-vbias {a ladder netlist without VBIAS fails} -body {
    delay::connect {A Y VDD VSS} {VDD VBIAS}
} -returnCodes error -result {port for node supply_vbias is missing}

test delay-parse-ladder {the ladder's figures are read for both supplies} -body {
    set found [delay::parse [read_text [file join $cases delay_ladder.txt]] {VDD VBIAS}]
    list [dict get $found charge_vbias_first] [dict get $found supply_vbias_high]
} -result {4.16284E-14 2.79928E-10}

test delay-parse-no-vbias {ladder output without the VBIAS current fails} -body {
    delay::parse [read_text [file join $cases delay_ladder_no_vbias.txt]] {VDD VBIAS}
} -returnCodes error -result {figure supply_vbias_low is missing from the ngspice output}

test delay-ladder-figures {the ladder's energy and leakage come per supply, VBIAS signed} -body {
    rounded [ladder_figures [ladder]]
} -result {rise_ps 100 fall_ps 200 delay_ps 200 distortion_ps -100 distortion_abs_ps 100 leakage_vdd_low_pa 300 leakage_vdd_high_pa 500 leakage_vdd_worst_pa 500 leakage_vdd_magnitude_pa 500 energy_vdd_rise_fj 287.9 energy_vdd_fall_fj 216 leakage_vbias_low_pa 150 leakage_vbias_high_pa -280 leakage_vbias_worst_pa -280 leakage_vbias_magnitude_pa 280 energy_vbias_rise_fj -47.98 energy_vbias_fall_fj 29.99}

test delay-worst-order {the worst is the greater magnitude in either order, with its sign} -body {
    list [delay::worst 150 -280] [delay::worst -280 150] [delay::worst 280 -150] [delay::worst -150 280]
} -result {-280 -280 280 280}

test delay-worst-vbias-low {the ladder's worst VBIAS leakage is with the input low} -body {
    dict get [rounded [ladder_figures [ladder supply_vbias_low 3e-10 supply_vbias_high -1e-10]]] leakage_vbias_worst_pa
} -result -300

test delay-worst-vbias-high {the ladder's worst VBIAS leakage is with the input high} -body {
    dict get [rounded [ladder_figures [ladder supply_vbias_low -1e-10 supply_vbias_high 3e-10]]] leakage_vbias_worst_pa
} -result -300

test delay-vbias-zero {a VBIAS that carries no current fails} -body {
    ladder_figures [ladder supply_vbias_low 0.0]
} -returnCodes error -result {VBIAS supplies no current with the input low: 0 pA}

test delay-vbias-tiny {a VBIAS current just off zero is kept in either sign} -body {
    set first [rounded [ladder_figures [ladder supply_vbias_low 1e-18]]]
    set second [rounded [ladder_figures [ladder supply_vbias_low -1e-18]]]
    list [dict get $first leakage_vbias_low_pa] [dict get $second leakage_vbias_low_pa]
} -result {-1e-06 1e-06}

test delay-vdd-reversed-ladder {a ladder VDD that sinks current fails} -body {
    ladder_figures [ladder supply_vdd_high 1e-12]
} -returnCodes error -result {VDD supplies no current with the input high: -1 pA}

test delay-ladder-settle {a ladder output that stops short of 90% of its 2.4 V fails} -body {
    ladder_figures [ladder output_between 2.159]
} -returnCodes error -result {output sits at 2.159 V after the first input edge, not within 0.24 V of 2.4 V}

# check the isolation cell's inputs and its pass-through supply
test delay-options-input {the switching input and the netlist are read, A by default} -body {
    list [dict get [delay::options {}] input] [dict get [delay::options {-input ISO -netlist cell.cdl}] input] \
        [dict get [delay::options {-input ISO -netlist cell.cdl}] netlist]
} -result {A ISO cell.cdl}

test delay-options-input-empty {an empty input name fails} -body {
    delay::options {-input {}}
} -returnCodes error -result {-input needs a value}

test delay-held {each input is held at the level that lets the other switch the output} -body {
    set setup [delay::setup plest_isolo_1]
    list [delay::held $setup plest_isolo_1 A] [delay::held $setup plest_isolo_1 iso] \
        [delay::held [delay::setup plest_lsdn12_1] plest_lsdn12_1 A] [delay::held [delay::setup sg13g2_inv_1] sg13g2_inv_1 A]
} -result {{ISO low} {A high} {} {}}

test delay-held-unknown {an input that the cell table does not list fails} -body {
    delay::held [delay::setup plest_isolo_1] plest_isolo_1 EN
} -returnCodes error -result {cell plest_isolo_1 has no input EN, its inputs are A, ISO}

test delay-held-single {a second input on a single-input cell fails} -body {
    delay::held [delay::setup plest_lsdn12_1] plest_lsdn12_1 ISO
} -returnCodes error -result {cell plest_lsdn12_1 has no input ISO, its inputs are A}

test delay-held-garbled {a held level other than low or high fails} -body {
    delay::held {input SIGNOFF_VDDH inputs {A high ISO 0} supplies {}} plest_test_1 A
} -returnCodes error -result {input ISO of cell plest_test_1 is held at '0', expected low or high}

test delay-ports-isolation {the isolation cell's ports map onto the switching and held nodes from either input} -body {
    list [delay::connect {A ISO Y VDD VDDL VSS} {VDD VDDL} A {ISO low}] \
        [delay::connect {A ISO Y VDD VDDL VSS} {VDD VDDL} ISO {A high}]
} -result {{input held_iso output supply_vdd supply_vddl 0} {held_a input output supply_vdd supply_vddl 0}}

test delay-ports-no-iso {a held input that the netlist lacks fails} -body {
    delay::connect {A Y VDD VDDL VSS} {VDD VDDL} A {ISO low}
} -returnCodes error -result {the cell table names input ISO, which the netlist does not have}

test delay-ports-no-iso-switching {a switching input that the netlist lacks fails} -body {
    delay::connect {A Y VDD VDDL VSS} {VDD VDDL} ISO {A high}
} -returnCodes error -result {the cell table names input ISO, which the netlist does not have}

test delay-ports-no-vddl {a supply of the cell table that the netlist lacks fails} -body {
    delay::connect {A ISO Y VDD VSS} {VDD VDDL} A {ISO low}
} -returnCodes error -result {port for node supply_vddl is missing}

test delay-deck-held {the deck holds ISO at 0 V while A switches and A at its high level while ISO switches} -body {
    set result {}
    foreach {nodes held} {{input held_iso output supply_vdd supply_vddl 0} {ISO 0}
            {held_a input output supply_vdd supply_vddl 0} {A 3.3}} {
        set deck [delay::deck plest_isolo_1 header.spice cell.spice $nodes {VDD 3.3 VDDL 1.2} 3.3 $slew $load 1 $held]
        lappend result [lsearch -all -inline -regexp [split $deck \n] {^(XDUT|VHELD|VSUPPLY|VINPUT)}]
    }
    set result
} -result {{{XDUT input held_iso output supply_vdd supply_vddl 0 plest_isolo_1} {VSUPPLY_VDD supply_vdd 0 3.3} {VSUPPLY_VDDL supply_vddl 0 1.2} {VHELD_ISO held_iso 0 0} {VINPUT input 0 dc 0 pwl(0 0 1e-10 0 1.83333e-10 3.3 5.05833e-08 3.3 5.06667e-08 0)}} {{XDUT held_a input output supply_vdd supply_vddl 0 plest_isolo_1} {VSUPPLY_VDD supply_vdd 0 3.3} {VSUPPLY_VDDL supply_vddl 0 1.2} {VHELD_A held_a 0 3.3} {VINPUT input 0 dc 0 pwl(0 0 1e-10 0 1.83333e-10 3.3 5.05833e-08 3.3 5.06667e-08 0)}}}

test delay-instances {a schematic's MOS lines become subcircuit calls, the model found on a continuation line too} -body {
    delay::instances ".subckt part A Y VDD VSS\nMN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.6u\nMP0 Y A\n+ VDD VDD sg13_hv_pmos w=1u l=0.5u\nCW Y VSS 1f\n.ends"
} -result ".subckt part A Y VDD VSS\nXMN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.6u\nXMP0 Y A\n+ VDD VDD sg13_hv_pmos w=1u l=0.5u\nCW Y VSS 1f\n.ends"

test delay-instances-extracted {an extracted netlist is left as it is} -body {
    delay::instances [read_text [file join $cases delay_hierarchy.spice]]
} -result {}

test delay-through-zero {a supply that passes through and carries nothing gives zero figures} -body {
    set figures [rounded [isolation_figures [isolation]]]
    list [dict get $figures leakage_vddl_low_pa] [dict get $figures leakage_vddl_worst_pa] [dict get $figures leakage_vddl_magnitude_pa] \
        [dict get $figures energy_vddl_rise_fj] [dict get $figures energy_vddl_fall_fj] [dict get $figures leakage_vdd_worst_pa]
} -result {0 0 0 0 0 0.6}

test delay-through-inside {a pass-through current just inside the floor is kept as measured, in either sign} -body {
    set first [rounded [isolation_figures [isolation supply_vddl_low -0.9e-18]]]
    set second [rounded [isolation_figures [isolation supply_vddl_high 0.9e-18]]]
    list [dict get $first leakage_vddl_low_pa] [dict get $second leakage_vddl_high_pa]
} -result {9e-07 -9e-07}

test delay-through-past {a pass-through current just past the floor fails} -body {
    isolation_figures [isolation supply_vddl_low -1.1e-18]
} -returnCodes error -result {VDDL passes through the cell but carries 1.1e-06 pA with the input low}

test delay-through-past-negative {a pass-through current just past the floor into the supply fails} -body {
    isolation_figures [isolation supply_vddl_high 1.1e-18]
} -returnCodes error -result {VDDL passes through the cell but carries -1.1e-06 pA with the input high}

test delay-through-coupling {a pass-through supply's charge is reported as its energy} -body {
    set figures [rounded [isolation_figures [isolation charge_vddl_first -1e-15 charge_vddl_second 5e-16]]]
    list [dict get $figures energy_vddl_rise_fj] [dict get $figures energy_vddl_fall_fj]
} -result {1.2 -0.6}

test delay-used-zero {the isolation cell's VDD, which it uses, still fails when it carries nothing} -body {
    isolation_figures [isolation supply_vdd_high 0.0]
} -returnCodes error -result {VDD supplies no current with the input high: 0 pA}

test delay-held-blocking {an output that a wrongly held input keeps low fails} -body {
    isolation_figures [isolation output_between 0.0 output_rise 3.6e-09]
} -returnCodes error -result {output sits at 0.0 V after the first input edge, not within 0.33 V of 3.3 V}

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
} -result {1 {} {delay: figure supply_vdd_low is missing from the ngspice output}}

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

set ladder_case [file join $cases char_lsup24.spice]

test delay-run-ladder {the ladder's figures are printed for VDD and VBIAS} -body {
    set folder [fake_ngspice ladder [file join $cases delay_ladder.txt] 0]
    lassign [run_bench ladder $ladder_case {} {} $folder] status output message
    set figures [printed $output]
    list $status [lindex [split $output \n] 0] [dict get $figures leakage_vbias_high_pa] [dict get $figures energy_vbias_rise_fj] $message
} -result {0 {delay: plest_lsup24_1 at corner typ, VDD 2.4 V, VBIAS 1.2 V, input to 1.20 V, 50 ps slew, 10 fF load} -279.9 -49.93 {}}

test delay-run-no-vbias {ladder output without the VBIAS current fails the run} -body {
    set folder [fake_ngspice no_vbias [file join $cases delay_ladder_no_vbias.txt] 0]
    lassign [run_bench no_vbias $ladder_case {} {} $folder] status output message
    list $status [printed $output] $message
} -result {1 {} {delay: figure supply_vbias_low is missing from the ngspice output}}

test delay-run-no-vdd24 {a ladder run without the ladder supply fails} -body {
    lassign [run_bench no_vdd24 $ladder_case {} {SIGNOFF_VDD24 ""}] status output message
    list $status [printed $output] $message
} -result {1 {} {delay: SIGNOFF_VDD24 is not set}}

# run the isolation cell's schematic from each input, with -netlist in
# place of the extracted netlist that signoff names
set isolation_cdl [file join $root cells plest_isolo_1 plest_isolo_1.cdl]
set isolation_extracted [file join $root build extracted plest_isolo_1.spice]

test delay-run-input-unknown {an input that the cell does not have fails the run} -body {
    lassign [run_bench isolation_unknown $isolation_extracted [list -netlist $isolation_cdl -input EN]] status output message
    list $status [printed $output] $message
} -result {1 {} {delay: cell plest_isolo_1 has no input EN, its inputs are A, ISO}}

test delay-run-no-vddl {a netlist without the VDDL of the cell table fails the run} -body {
    lassign [run_bench isolation_no_vddl $isolation_extracted \
        [list -netlist [file join $cases delay_isolo_no_vddl.spice]]] status output message
    list $status [printed $output] $message
} -result {1 {} {delay: port for node supply_vddl is missing}}

test delay-run-no-iso {a netlist without the ISO of the cell table fails the run} -body {
    lassign [run_bench isolation_no_iso $isolation_extracted \
        [list -netlist [file join $cases delay_isolo_no_iso.spice] -input ISO]] status output message
    list $status [printed $output] $message
} -result {1 {} {delay: the cell table names input ISO, which the netlist does not have}}

set isolation_runs {}
foreach input {A ISO} {
    puts "delay: simulating the plest_isolo_1 schematic from $input at tt, 25 C, 50 ps and 10 fF"
    dict set isolation_runs $input [run_bench isolation_$input $isolation_extracted [list -netlist $isolation_cdl -input $input]]
    lassign [dict get $isolation_runs $input] status output message
    set figures [dict merge {rise_ps none fall_ps none} [printed $output]]
    puts "delay: from $input [dict get $figures rise_ps] ps rise, [dict get $figures fall_ps] ps fall"
}

# Return the line of a run's deck that starts with PREFIX.
proc deck_line {name prefix} {
    global work
    set lines [lsearch -all -inline -glob [split [read_text [file join $work $name delay.sp]] \n] $prefix*]
    if {[llength $lines] != 1} { error "[llength $lines] lines start with $prefix in the deck of $name" }
    return [lindex $lines 0]
}

test delay-isolation-runs {both runs print every figure, VDDL's too} -body {
    set result {}
    foreach input {A ISO} {
        lassign [dict get $isolation_runs $input] status output message
        lappend result $status [lsort [dict keys [printed $output]]] $message
    }
    set result
} -result {0 {delay_ps distortion_abs_ps distortion_ps energy_vdd_fall_fj energy_vdd_rise_fj energy_vddl_fall_fj energy_vddl_rise_fj fall_ps leakage_vdd_high_pa leakage_vdd_low_pa leakage_vdd_magnitude_pa leakage_vdd_worst_pa leakage_vddl_high_pa leakage_vddl_low_pa leakage_vddl_magnitude_pa leakage_vddl_worst_pa rise_ps} {} 0 {delay_ps distortion_abs_ps distortion_ps energy_vdd_fall_fj energy_vdd_rise_fj energy_vddl_fall_fj energy_vddl_rise_fj fall_ps leakage_vdd_high_pa leakage_vdd_low_pa leakage_vdd_magnitude_pa leakage_vdd_worst_pa leakage_vddl_high_pa leakage_vddl_low_pa leakage_vddl_magnitude_pa leakage_vddl_worst_pa rise_ps} {}}

test delay-isolation-held-deck {the held input reaches each deck at its level, beside the switching one} -body {
    list [deck_line isolation_A XDUT] [deck_line isolation_A VHELD] [deck_line isolation_ISO XDUT] [deck_line isolation_ISO VHELD]
} -result {{XDUT input held_iso output supply_vdd supply_vddl 0 plest_isolo_1} {VHELD_ISO held_iso 0 0} {XDUT held_a input output supply_vdd supply_vddl 0 plest_isolo_1} {VHELD_A held_a 0 3.3}}

test delay-isolation-header {the bench names the switching input and the held one} -body {
    lassign [dict get $isolation_runs ISO] status output message
    lindex [split $output \n] 0
} -result {delay: plest_isolo_1 at corner typ, VDD 3.3 V, VDDL 1.2 V, input ISO to 3.30 V, A held at 3.3 V, 50 ps slew, 10 fF load}

test delay-isolation-sense {the output follows A and falls as ISO rises} -body {
    set result {}
    foreach input {A ISO} {
        set log [read_text [file join $work isolation_$input delay.log]]
        if {![regexp -line {^delay_figure output_before = (\S+)$} $log -> before]} { error "no output_before in the log from $input" }
        lappend result [format %.2f $before]
    }
    set result
} -result {0.00 3.30}

# The lead's schematic sweep with ideal sources gave 209 ps rise and 173 ps
# fall from A and 311 ps and 256 ps from ISO; a factor of two is a bug.
test delay-isolation-delays {the delays lie within 20% of the schematic sweep's} -body {
    set result {}
    foreach {input figure expected} {A rise_ps 209 A fall_ps 173 ISO rise_ps 311 ISO fall_ps 256} {
        set value [dict get [printed [lindex [dict get $isolation_runs $input] 1]] $figure]
        lappend result [expr {abs($value / $expected - 1.0) < 0.2 ? "near" : "$input $figure $value ps against $expected ps"}]
    }
    set result
} -result {near near near near}

test delay-isolation-through {VDDL carries nothing from either input, and VDD leaks and switches} -body {
    set result {}
    foreach input {A ISO} {
        set figures [printed [lindex [dict get $isolation_runs $input] 1]]
        lappend result [dict get $figures leakage_vddl_magnitude_pa] [dict get $figures energy_vddl_rise_fj] \
            [dict get $figures energy_vddl_fall_fj] [expr {[dict get $figures leakage_vdd_low_pa] > 0}] \
            [expr {[dict get $figures energy_vdd_rise_fj] > 10 * 3.3 * 3.3}]
    }
    set result
} -result {0 0 0 1 1 0 0 0 1 1}

# measure the extracted down-shifter
puts "delay: simulating plest_lsdn12_1 at tt, 25 C, 50 ps and 10 fF"
lassign [run_bench extracted $netlist] status output message
set measured [printed $output]
puts "delay: bench gave [dict get [dict merge {rise_ps none fall_ps none} $measured] rise_ps] ps rise, [dict get [dict merge {rise_ps none fall_ps none} $measured] fall_ps] ps fall"

test delay-extracted {the bench measures the extracted netlist} -body {
    list $status [lsort [dict keys $measured]] $message
} -result {0 {delay_ps distortion_abs_ps distortion_ps energy_vdd_fall_fj energy_vdd_rise_fj fall_ps leakage_vdd_high_pa leakage_vdd_low_pa leakage_vdd_magnitude_pa leakage_vdd_worst_pa rise_ps} {}}

test delay-extracted-positive {no printed figure but the distortion is zero or negative} -body {
    set bad {}
    dict for {name value} $measured {
        if {$name ne "distortion_ps" && $value <= 0} { lappend bad $name }
    }
    set bad
} -result {}

# Return a table of CELL from the Liberty text as {index_1 index_2 rows}, the
# first one after the text AFTER where it is given.
proc liberty_table {text cell table {after ""}} {
    set start [string first "cell ($cell)" $text]
    if {$start < 0} { error "no cell $cell in the Liberty" }
    if {$after ne ""} {
        set start [string first $after $text $start]
        if {$start < 0} { error "no '$after' in cell $cell" }
    }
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

proc liberty_point {text cell table slew load {after ""}} {
    lassign [liberty_table $text $cell $table $after] slews loads rows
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

# check the ladder shifter against its built typical Liberty, supply by supply
set ladder_netlist [file join $root build extracted plest_lsup24_1.spice]
set ladder_liberty [file join $root build lib plest_ladder_typ_1p20V_25C.lib]
puts "delay: simulating plest_lsup24_1 at 63.3 ps and 17.3 fF against its typical Liberty"
lassign [run_bench ladder_liberty $ladder_netlist {-slew_ps 63.3 -load_ff 17.3}] ladder_status ladder_output ladder_message
set ladder_grid [printed $ladder_output]

test delay-ladder-extracted {the bench measures the extracted ladder shifter} -body {
    list $ladder_status [lsort [dict keys $ladder_grid]] $ladder_message
} -result {0 {delay_ps distortion_abs_ps distortion_ps energy_vbias_fall_fj energy_vbias_rise_fj energy_vdd_fall_fj energy_vdd_rise_fj fall_ps leakage_vbias_high_pa leakage_vbias_low_pa leakage_vbias_magnitude_pa leakage_vbias_worst_pa leakage_vdd_high_pa leakage_vdd_low_pa leakage_vdd_magnitude_pa leakage_vdd_worst_pa rise_ps} {}}

test delay-ladder-liberty-delay {the ladder's delays agree with its cell_rise and cell_fall within 2%} -body {
    set text [read_text $ladder_liberty]
    set result {}
    foreach {figure table} {rise_ps cell_rise fall_ps cell_fall} {
        set expected [liberty_point $text plest_lsup24_1 $table 0.0633 0.0173]
        puts "delay: ladder $figure [dict get $ladder_grid $figure], Liberty [format %.2f $expected] ps"
        lappend result [expr {abs([dict get $ladder_grid $figure] / $expected - 1.0) < 0.02}]
    }
    set result
} -result {1 1}

test delay-ladder-liberty-energy {each supply's energy agrees with its own internal_power within 3% or 1 fJ} -body {
    set text [read_text $ladder_liberty]
    set result {}
    foreach supply {VDD VBIAS} volts {2.4 1.2} {
        set name [string tolower $supply]
        foreach edge {rise fall} {
            set table [liberty_point $text plest_lsup24_1 ${edge}_power 0.0633 0.0173 "related_pg_pin : $supply;\n        rise_power"]

            # The bench counts the load's charge, which the table leaves out.
            if {$supply eq "VDD" && $edge eq "rise"} {
                set table [expr {$table + 17.3 * $volts * $volts}]
            }
            set measured [dict get $ladder_grid energy_${name}_${edge}_fj]
            puts "delay: ladder $supply $edge energy $measured fJ, Liberty [format %.2f $table] fJ"
            lappend result [expr {abs($measured - $table) <= max(0.03 * abs($table), 1.0)}]
        }
    }
    set result
} -result {1 1 1 1}

test delay-ladder-liberty-leakage {each supply's leakage agrees with its own leakage_power within 2%} -body {
    set text [read_text $ladder_liberty]
    set start [string first "cell (plest_lsup24_1)" $text]
    set cell [string range $text $start [string first "\n  cell (" $text [expr {$start + 1}]]]
    set result {}
    foreach supply {VDD VBIAS} volts {2.4 1.2} {
        set name [string tolower $supply]
        foreach state {low high} when {!A A} {
            if {![regexp "when : \"$when\";\\s*related_pg_pin : $supply;\\s*value : (\\S+);" $cell -> power]} {
                error "no leakage_power of $supply when $when"
            }
            set measured [dict get $ladder_grid leakage_${name}_${state}_pa]
            puts "delay: ladder $supply leakage $measured pA with the input $state, Liberty [expr {$power / $volts}] pA"
            lappend result [expr {abs($measured * $volts / $power - 1.0) < 0.02}]
        }
    }
    set result
} -result {1 1 1 1}

# Measurements of the 3.3 V up-shifter, whose VDDL drives one gate only
proc upshifter {args} {
    return [dict merge [buffer input_fall 2.064e-08 output_fall 2.084e-08 output_between 3.3 \
        charge_vdd_first -9.5e-14 charge_vdd_second -1.15e-13 supply_vdd_low -5.7e-13 supply_vdd_high -2.4e-13 \
        charge_vddl_first 9e-15 charge_vddl_second -9e-15 supply_vddl_low 0.0 supply_vddl_high 0.0] $args]
}

proc upshifter_figures {found} {
    return [delay::figures $found [delay::setup plest_lsup33_1] {VDD 3.3 VDDL 1.2} $::slew $::load]
}

test delay-gate-zero {a supply that drives gates only may read no current at all} -body {
    set figures [upshifter_figures [upshifter]]
    list [dict get $figures leakage_vddl_low_pa] [dict get $figures leakage_vddl_magnitude_pa] \
        [format %.4g [dict get $figures energy_vddl_rise_fj]]
} -result {0.0 0.0 -10.8}

test delay-gate-sign {a gate supply may deliver or sink its gate current} -body {
    set figures [upshifter_figures [upshifter supply_vddl_low 2e-18 supply_vddl_high -3e-18]]
    list [format %.3g [dict get $figures leakage_vddl_low_pa]] [format %.3g [dict get $figures leakage_vddl_high_pa]] \
        [format %.3g [dict get $figures leakage_vddl_magnitude_pa]]
} -result {-2e-06 3e-06 3e-06}

test delay-gate-vdd {the up-shifter's VDD must still deliver current} -body {
    upshifter_figures [upshifter supply_vdd_high 0.0]
} -returnCodes error -result {VDD supplies no current with the input high: 0 pA}

# measure the extracted up-shifter and cross-check its switching energy with
# a plain deck on the same netlist
set upshifter_netlist [file join $root build extracted plest_lsup33_1.spice]
puts "delay: simulating plest_lsup33_1 at tt, 25 C, 50 ps and 10 fF"
lassign [run_bench upshifter $upshifter_netlist] upshifter_status upshifter_output upshifter_message
set upshifter_measured [printed $upshifter_output]

set folder [file join $work upshifter_cross]
results::prepare $folder typ [file join $env(PDK_ROOT) ihp-sg13g2]
regsub -all -line {^([Mm])} [read_text $upshifter_netlist] {X\1} copy
write_text [file join $folder cell.spice] $copy
file copy -force [file join $cases energy_cross.sp] $folder
puts "delay: simulating tests/cases/energy_cross.sp on plest_lsup33_1.spice"
set saved [expr {[info exists env(PDK)] ? $env(PDK) : ""}]
set env(PDK) ihp-sg13g2
set cross_output [bench::simulate $folder energy_cross.sp]
if {$saved eq ""} { unset env(PDK) } else { set env(PDK) $saved }
set crossed {}
foreach line [split $cross_output \n] {
    if {[regexp {^(cross_\w+)\s*=\s*(\S+)} $line -> name value]} { dict set crossed $name $value }
}
puts "delay: plain deck gave [join [lmap {name value} $crossed {string cat $name { } $value}] {, }]"

test delay-upshifter-extracted {the bench measures the extracted up-shifter} -body {
    list $upshifter_status [lsort [dict keys $upshifter_measured]] $upshifter_message
} -result {0 {delay_ps distortion_abs_ps distortion_ps energy_vdd_fall_fj energy_vdd_rise_fj energy_vddl_fall_fj energy_vddl_rise_fj fall_ps leakage_vdd_high_pa leakage_vdd_low_pa leakage_vdd_magnitude_pa leakage_vdd_worst_pa leakage_vddl_high_pa leakage_vddl_low_pa leakage_vddl_magnitude_pa leakage_vddl_worst_pa rise_ps} {}}

test delay-upshifter-ports {the netlist has the port order that the plain deck assumes} -body {
    bench::ports [read_text $upshifter_netlist] plest_lsup33_1
} -result {A Y VDD VDDL VSS}

test delay-upshifter-energy {a plain deck gives the bench's VDD energy of each edge within 1%} -body {
    set result {}
    foreach edge {rise fall} {
        set bench_figure [dict get $upshifter_measured energy_vdd_${edge}_fj]
        set plain [dict get $crossed cross_${edge}_fj]
        puts "delay: up-shifter $edge energy $bench_figure fJ from the bench, $plain fJ from the plain deck"
        lappend result [expr {abs($bench_figure - $plain) <= 0.01 * abs($plain)}]
    }
    set result
} -result {1 1}

test delay-upshifter-load {the rising edge's energy holds the load's C V squared, and the edges differ by more than 1%} -body {
    set rise [dict get $upshifter_measured energy_vdd_rise_fj]
    set fall [dict get $upshifter_measured energy_vdd_fall_fj]
    list [expr {$rise > 10 * 3.3 * 3.3}] [expr {abs($rise - $fall) > 0.01 * max($rise, $fall)}]
} -result {1 1}

# apply the halved pull-down fault to a copy of the up-shifter's sources and
# simulate its schematic beside the clean one
set faulted [file join $work fault_tree]
file delete -force $faulted
file mkdir [file join $faulted cells plest_lsup33_1]
foreach name {plest_lsup33_1.cdl plest_lsup33_1.tcl} {
    file copy [file join $root cells plest_lsup33_1 $name] [file join $faulted cells plest_lsup33_1 $name]
}
puts "delay: applying tests/faults/lsup33_pulldown_half.patch to a copy"
set patched [catch {exec patch -p1 -d $faulted -i [file join $root tests faults lsup33_pulldown_half.patch]} patch_output]
puts "delay: simulating the clean and the faulted up-shifter schematics at tt, 25 C"
lassign [run_bench upshifter_clean [file join $root cells plest_lsup33_1 plest_lsup33_1.cdl]] clean_status clean_output clean_message
lassign [run_bench upshifter_halved [file join $faulted cells plest_lsup33_1 plest_lsup33_1.cdl]] halved_status halved_output halved_message
set clean [printed $clean_output]
set halved [printed $halved_output]
puts "delay: rise [dict get [dict merge {rise_ps none} $clean] rise_ps] ps clean, [dict get [dict merge {rise_ps none} $halved] rise_ps] ps with the pull-down halved"

test delay-fault-patch {the halved pull-down fault applies to a copy of the cell} -body {
    set cdl [read_text [file join $faulted cells plest_lsup33_1 plest_lsup33_1.cdl]]
    set tcl [read_text [file join $faulted cells plest_lsup33_1 plest_lsup33_1.tcl]]
    list $patched [regexp -line {^MNA inverted A VSS VSS sg13_hv_nmos m=1 w=1.68u l=600.00n ng=3$} $cdl] \
        [regexp -line {^    MNA 3$} $tcl]
} -result {0 1 1}

test delay-fault-figures {the faulted copy gives every figure, and its rise is at least 40% slower} -body {
    list $clean_status $halved_status [lsort [dict keys $halved]] $halved_message \
        [expr {[dict get $halved rise_ps] > 1.4 * [dict get $clean rise_ps]}]
} -result {0 0 {delay_ps distortion_abs_ps distortion_ps energy_vdd_fall_fj energy_vdd_rise_fj energy_vddl_fall_fj energy_vddl_rise_fj fall_ps leakage_vdd_high_pa leakage_vdd_low_pa leakage_vdd_magnitude_pa leakage_vdd_worst_pa leakage_vddl_high_pa leakage_vddl_low_pa leakage_vddl_magnitude_pa leakage_vddl_worst_pa rise_ps} {} 1}

cleanupTests
