# Ladder clamp bench

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set bench [file join $root bench clamp_ladder.tcl]
set work [file join $root build tests clamp_ladder]
source $bench

source [file join $root tcl files.tcl]
namespace import ::files::*

# Run the bench at one point in its own folder and return {status stdout stderr}.
proc run_bench {name arguments {path ""}} {
    global env bench work
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    set saved $env(PATH)
    if {$path ne ""} { set env(PATH) $path:$env(PATH) }
    set status [catch {exec tclsh $bench -process tt -temp 25 -vdd 2.40 -jobs 1 \
        -work [file join $folder run] {*}$arguments 2> [file join $folder stderr.txt]} output]
    set env(PATH) $saved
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

# Keep the bench out of its signoff mode
unset -nocomplain env(SIGNOFF_DIR)
set netlist [read_text [file join $cases clamp_ladder_netlist.spice]]

# check the parts
test clamp-options {defaults and a changed option} -body {
    set options [clamp_ladder::options {-temp 25}]
    list [dict get $options -process] [dict get $options -temp] [dict get $options -vdd] [dict get $options -jobs]
} -result {{tt ss} 25 {2.16 2.40 2.64} 3}

test clamp-options-unknown {an unknown option fails} -body {
    clamp_ladder::options {-corner typ}
} -returnCodes error -result {unknown option -corner}

test clamp-options-process {an unknown process fails} -body {
    clamp_ladder::options {-process ff}
} -returnCodes error -result {unknown process ff}

test clamp-options-jobs {a job count of zero fails} -body {
    clamp_ladder::options {-jobs 0}
} -returnCodes error -result {-jobs needs a positive count, not '0'}

test clamp-imbalance {the imbalance at tt, 25 C and at ss, -40 C} -body {
    list [clamp_ladder::imbalance tt 25] [clamp_ladder::imbalance ss -40]
} -result {20e-9 0.2e-9}

test clamp-imbalance-temp {a temperature without an imbalance fails} -body {
    clamp_ladder::imbalance tt 85
} -returnCodes error -result {no imbalance for tt at 85 C}

test clamp-imbalance-process {a process without an imbalance fails} -body {
    clamp_ladder::imbalance ff 25
} -returnCodes error -result {no imbalance for process ff}

test clamp-thermal {kT/q at 25 C and at -40 C} -body {
    list [clamp_ladder::thermal 25] [clamp_ladder::thermal -40]
} -result {0.02569 0.02009}

test clamp-devices {ports and transistors are read across continuation lines} -body {
    clamp_ladder::devices [clamp_ladder::simulable $netlist] plest_tapladder_1
} -result {{VDD VBIAS VSS} {{XMN1 sg13_lv_nmos n {VDD VDD middle VSS}} {XMP1 sg13_lv_pmos p {VSS VSS middle VDD}}}}

test clamp-devices-absent {a netlist without the cell fails} -body {
    clamp_ladder::devices [clamp_ladder::simulable $netlist] plest_tapladder_2
} -returnCodes error -result {no .subckt plest_tapladder_2 in the netlist}

test clamp-devices-port {a cell without VBIAS fails} -body {
    clamp_ladder::devices [string map {{VDD VBIAS VSS} {VDD VSS}} $netlist] plest_tapladder_1
} -returnCodes error -result {plest_tapladder_1 has no port VBIAS}

test clamp-devices-unknown {a device of another kind fails} -body {
    clamp_ladder::devices [string map {{C1 middle VSS 1f} {XR1 middle VSS rppd w=0.5u l=1u}} $netlist] plest_tapladder_1
} -returnCodes error -result {unexpected device line: XR1 middle VSS rppd w=0.5u l=1u}

test clamp-pairs-nmos {an nMOS gate below its bulk counts as accumulation} -body {
    clamp_ladder::pairs n 0.5 -0.2 0.0 0.0
} -result {gate-source 0.2 gate-drain 0.7 drain-source 0.5 gate-bulk 0.2}

test clamp-pairs-nmos-inverted {an nMOS gate above its bulk does not count} -body {
    dict get [clamp_ladder::pairs n 2.4 2.4 1.8 0.0] gate-bulk
} -result 0.0

test clamp-pairs-pmos {a pMOS gate above its well counts as accumulation} -body {
    dict get [clamp_ladder::pairs p 1.0 2.5 1.0 2.4] gate-bulk
} -result 0.10000000000000009

test clamp-pairs-pmos-inverted {a pMOS gate below its well does not count} -body {
    dict get [clamp_ladder::pairs p 0.0 0.0 0.6 2.4] gate-bulk
} -result 0.0

set ports {VDD VBIAS VSS}
set column {vdd 0 vb 1 vss 2 xdut.middle 3}
set rows {{2.4 1.2 0.0 1.8} {2.4 1.5 0.0 1.9}}
set capacitor {XC sg13_lv_pmos p {VDD VBIAS VDD VDD}}
set diode {XD sg13_lv_nmos n {VBIAS VBIAS middle VSS}}

# Round each record's voltage to 1 mV for comparison
proc rounded {records} {
    set result {}
    dict for {name record} $records {
        dict set result $name [lreplace $record 0 0 [format %.3f [lindex $record 0]]]
    }
    return $result
}

test clamp-stress {each device keeps its worst pair over the rows} -body {
    rounded [clamp_ladder::stress [list $capacitor $diode] $ports $column $rows]
} -result {XC {1.200 gate-source} XD {0.600 gate-source}}

test clamp-stress-later {a worse pair in a later row replaces the earlier one} -body {
    rounded [clamp_ladder::stress [list $capacitor $diode] $ports $column [lreverse $rows]]
} -result {XC {1.200 gate-source} XD {0.600 gate-source}}

test clamp-stress-missing {a terminal without a waveform fails} -body {
    clamp_ladder::stress [list {XE sg13_lv_nmos n {VDD other VSS VSS}}] $ports $column $rows
} -returnCodes error -result {no waveform of xdut.other for XE}

test clamp-worst-first {the larger device wins when it comes first} -body {
    clamp_ladder::worst {XC {1.5 gate-source float} XD {0.4 drain-source late}}
} -result {1.5 XC gate-source float}

test clamp-worst-second {the larger device wins when it comes second} -body {
    clamp_ladder::worst {XD {0.4 drain-source late} XC {1.5 gate-source float}}
} -result {1.5 XC gate-source float}

test clamp-accumulate {a later case replaces a record only when it is larger} -body {
    set total [clamp_ladder::accumulate {} {XC {1.2 gate-source} XD {0.5 gate-source}} driven]
    clamp_ladder::accumulate $total {XC {1.2 gate-drain} XD {0.6 drain-source}} float
} -result {XC {1.2 gate-source driven} XD {0.6 drain-source float}}

test clamp-window {VBIAS is judged once VDD is up, the spans over the whole run} -body {
    lassign [clamp_ladder::waves [file join $cases clamp_ladder_waves.txt] 4] names rows
    set reduced {}
    foreach row $rows { lappend reduced [lrange $row 0 3] }
    rounded [clamp_ladder::window $reduced 1e-6]
} -result {low_v 1.100 high_v 1.400 span_vdd_v 1.300 span_vss_v 1.400}

test clamp-window-early {a run that ends before VDD is up fails} -body {
    clamp_ladder::window {{0 0 0 0} {5e-7 1.2 0.6 0}} 1e-6
} -returnCodes error -result {the run ends before VDD is up at 1e-6 s}

test clamp-waves-garbled {a garbled waveform value fails} -body {
    clamp_ladder::waves [file join $cases clamp_ladder_waves_garbled.txt] 4
} -returnCodes error -match glob -result {*: '1.1000O000e+00' is not a number}

test clamp-waves-short {a short waveform row fails} -body {
    clamp_ladder::waves [file join $cases clamp_ladder_waves_short.txt] 4
} -returnCodes error -match glob -result {*: short row '*'}

test clamp-waves-columns {a table with other columns fails} -body {
    clamp_ladder::waves [file join $cases clamp_ladder_waves.txt] 5
} -returnCodes error -match glob -result {*clamp_ladder_waves.txt has 5 columns, expected 6}

test clamp-waves-missing {a missing waveform fails} -body {
    clamp_ladder::waves [file join $cases no_such_waves.txt] 4
} -returnCodes error -match glob -result {cannot read *no_such_waves.txt}

test clamp-ops {the operating points are read} -body {
    set log [read_text [file join $cases clamp_ladder_ops_good.txt]]
    list [dict get [clamp_ladder::op_figures $log] hold_low] \
        [dict get [clamp_ladder::op_nodes $log source {vb xdut.lower2}] xdut.lower2]
} -result {5.74954E-09 0.554666}

test clamp-ops-missing {a missing figure fails} -body {
    clamp_ladder::op_figures [read_text [file join $cases clamp_ladder_ops_missing.txt]]
} -returnCodes error -result {figure hold_low is missing from the ngspice output}

test clamp-ops-garbled {a garbled figure fails} -body {
    clamp_ladder::op_figures [read_text [file join $cases clamp_ladder_ops_garbled.txt]]
} -returnCodes error -result {figure free is not a number: '1.29#46'}

test clamp-ops-node {a missing node of an operating point fails} -body {
    clamp_ladder::op_nodes [read_text [file join $cases clamp_ladder_ops_good.txt]] sink {vb}
} -returnCodes error -result {node vb of sink is missing from the ngspice output}

# run the bench on missing input and broken simulator runs
test clamp-run-netlist {a missing netlist fails the run} -body {
    lassign [run_bench netlist [list -netlist [file join $cases no_such_cell.cdl]]] status output message
    list $status $message
} -match glob -result {1 {clamp_ladder: cannot read *no_such_cell.cdl}}

test clamp-run-crash {an ngspice crash fails the run} -body {
    set folder [fake_ngspice crash [file join $cases clamp_ladder_ops_good.txt] 3]
    lassign [run_bench crash {} $folder] status output message
    list $status [lindex [split $message \n] 0]
} -match glob -result {1 {clamp_ladder: ngspice failed on *.sp (*}}

test clamp-run-error {an ngspice error fails the run} -body {
    set folder [fake_ngspice error [file join $cases threshold_failed_measure.txt] 0]
    lassign [run_bench error {} $folder] status output message
    list $status [lindex [split $message \n] 0]
} -match glob -result {1 {clamp_ladder: ngspice reported 'Error: *}}

test clamp-run-silent {ngspice without figures fails the run} -body {
    set folder [fake_ngspice silent "" 0]
    lassign [run_bench silent {} $folder] status output message
    list $status $message
} -result {1 {clamp_ladder: figure leak_vdd is missing from the ngspice output}}

# measure the schematic at one point
puts "clamp_ladder: simulating plest_tapladder_1 at tt, 25 C, 2.40 V"
lassign [run_bench schematic {-jobs 3}] status output message
set measured {}
foreach line [split $output \n] {
    if {[regexp {^tt_25C_2p40V\.(\w+) = (\S+)$} $line -> name value]} { dict set measured $name $value }
}
puts "clamp_ladder: [dict size $measured] figures"

test clamp-schematic {the bench gives every figure for the schematic} -body {
    list $status [llength [dict keys $measured]] [dict exists $measured span_vdd_v] [dict exists $measured leak_vdd_na]
} -result {0 46 1 1}

test clamp-schematic-driven {with VBIAS driven, no device sees more than half of VDD} -body {
    format %.3f [dict get $measured device_driven_v]
} -result 1.200

cleanupTests
