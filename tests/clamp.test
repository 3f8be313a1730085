# Isolation clamp bench

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases clamp]
set bench [file join $root bench clamp.tcl]
set work [file join $root build tests clamp]
source [file join $root bench results.tcl]
source $bench

source [file join $root tcl files.tcl]
namespace import ::files::*

# Set the environment for a script and restore it afterwards. A value of
# "" leaves the variable unset.
proc with_environment {settings script} {
    global env
    set saved {}
    foreach key [concat [dict keys $settings] SPICE_USERINIT_DIR] {
        if {[info exists env($key)]} { dict set saved $key $env($key) }
        unset -nocomplain env($key)
    }
    foreach {key value} $settings {
        if {$value ne ""} { set env($key) $value }
    }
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

# Run the bench at a corner in its own folder and return {status stdout stderr}.
proc run_bench {name corner netlist {path ""}} {
    global env bench work
    set folder [file join $work $name]
    set pdk [file join $env(PDK_ROOT) ihp-sg13g2]
    set header [results::prepare $folder $corner $pdk]
    set settings [results::environment plest_isolo_1 $corner $netlist $folder $header $pdk]
    if {$path ne ""} { dict set settings PATH $path:$env(PATH) }
    set status [with_environment $settings {
        catch {exec tclsh $bench -netlist $netlist 2> [file join $folder stderr.txt]} output
    }]
    return [list $status $output [string trim [read_text [file join $folder stderr.txt]]]]
}

# Write an ngspice stand-in that prints LOG, copies TABLE as the sweep and
# exits with CODE.
proc fake_ngspice {name log table code} {
    global work
    set folder [file join $work fake $name]
    set script "#!/bin/sh\n"
    if {$log ne ""} { append script "cat '$log'\n" }
    if {$table ne ""} { append script "cp '$table' clamp_sweep.txt\n" }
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

# Return the verdict column of one figure in a clamp table.
proc table_verdict {path name} {
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $name} { return [lindex $words 4] }
    }
    error "no row for $name in $path"
}

# Made-up sweep row of plest_isolo_1 at VDD 3.3 V with the core off:
# data voltage, output voltage, VDD current and VSS current in A
proc row {data output vdd vss} {
    return [list [expr {round($data / 0.01)}] $data $output 3.3 3.3 $vdd 0.0 0.0 0.0 $vss]
}

# Made-up valid states, each with the data input low and high
proc valid {} {
    return [list asserted [list [row 0 0 -2e-11 2e-11] [row 3.3 0 -3e-11 3e-11]] \
        released [list [row 0 0 -1e-11 1e-11] [row 3.3 3.3 -4e-11 4e-11]]]
}

proc isolo_figures {sweep {setup ""}} {
    if {$setup eq ""} { set setup [clamp::setup plest_isolo_1] }
    return [with_environment {SIGNOFF_VDDH 3.3 SIGNOFF_VDD 1.2} {
        clamp::figures $setup $sweep [valid]
    }]
}

proc figure {result name} {
    return [format %.6g [dict get [lindex $result 0] $name]]
}

proc place {result name} {
    return [dict get [lindex $result 1] $name]
}

set schematic [file join $root cells plest_isolo_1 plest_isolo_1.cdl]
set extracted [file join $root build extracted plest_isolo_1.spice]
set isolo [clamp::setup plest_isolo_1]
set ports {A ISO Y VDD VDDL VSS}

# check the cell table
test clamp-setup-unknown {a cell outside the table fails} -body {
    clamp::setup plest_nokit_1
} -returnCodes error -result {unknown cell plest_nokit_1, the bench knows plest_isolo_1}

test clamp-connect {every port gets its own node in port order} -body {
    clamp::connect plest_isolo_1 $isolo [bench::ports [read_text $schematic] plest_isolo_1]
} -result {a iso y vdd vddl vss}

test clamp-connect-unknown {a port outside the table fails} -body {
    clamp::connect plest_isolo_1 $isolo [linsert $ports end EXTRA]
} -returnCodes error -result {unknown port EXTRA of cell plest_isolo_1}

test clamp-connect-missing {a table pin that the netlist lacks fails} -body {
    clamp::connect plest_isolo_1 $isolo {A ISO Y VDD VSS}
} -returnCodes error -result {cell plest_isolo_1 has no port VDDL}

test clamp-connect-twice {a port listed twice fails} -body {
    clamp::connect plest_isolo_1 $isolo [linsert $ports end vdd]
} -returnCodes error -result {port VDD of cell plest_isolo_1 appears twice}

test clamp-roles-rail {a clamp rail that is no supply fails} -body {
    clamp::roles [dict replace $isolo rail Y]
} -returnCodes error -result {clamp rail Y is not a supply or ground pin}

test clamp-levels {the core is off only in the clamp case} -body {
    with_environment {SIGNOFF_VDDH 3.3 SIGNOFF_VDD 1.2} {
        list [lsort -stride 2 [clamp::levels $isolo clamp]] [lsort -stride 2 [clamp::levels $isolo valid]] \
            [clamp::released $isolo]
    }
} -result {{A 3.3 ISO 3.3 VDD 3.3 VDDL 0.0 VSS 0.0} {A 3.3 ISO 3.3 VDD 3.3 VDDL 1.2 VSS 0.0} 0.0}

test clamp-levels-enable-low {an enable asserted low sits at 0 V and is released to its level} -body {
    set setup [dict replace $isolo enable {EN 0 SIGNOFF_VDD}]
    with_environment {SIGNOFF_VDDH 3.3 SIGNOFF_VDD 1.2} {
        list [dict get [clamp::levels $setup clamp] EN] [clamp::released $setup]
    }
} -result {0.0 1.2}

test clamp-levels-unset {a supply variable that is not set fails} -body {
    with_environment {SIGNOFF_VDDH "" SIGNOFF_VDD 1.2} {
        clamp::levels $isolo clamp
    }
} -returnCodes error -result {SIGNOFF_VDDH is not set}

# read the data tables
set names [clamp::columns $isolo]

test clamp-table {a sweep table is read} -body {
    set rows [clamp::read_table [file join $cases sweep_good.txt] $names]
    list [llength $rows] [lindex $rows 2 1] [lindex $rows 2 5]
} -result {4 2.00000000e-02 -5.02307654e-11}

test clamp-table-column {a table without a supply's current fails} -body {
    clamp::read_table [file join $cases sweep_missing_column.txt] $names
} -returnCodes error -match glob -result {*sweep_missing_column.txt has 9 columns, expected 10}

test clamp-table-nan {a value that is not a number fails} -body {
    clamp::read_table [file join $cases sweep_nan.txt] $names
} -returnCodes error -match glob -result {*sweep_nan.txt: 'nan' is not a number}

test clamp-table-short {a short row fails} -body {
    clamp::read_table [file join $cases sweep_short_row.txt] $names
} -returnCodes error -match glob -result {*sweep_short_row.txt: short row '1.00000000e+00 *'}

test clamp-table-order {a table whose columns are out of order fails} -body {
    clamp::read_table [file join $cases sweep_good.txt] [lreplace $names 3 4 i(vvdd) v(vdd)]
} -returnCodes error -match glob -result {*sweep_good.txt holds v(vdd) where i(vvdd) belongs}

test clamp-table-missing {a missing table fails} -body {
    clamp::read_table [file join $cases no_such_sweep.txt] $names
} -returnCodes error -match glob -result {cannot read *no_such_sweep.txt}

set good [clamp::read_table [file join $cases sweep_good.txt] $names]

test clamp-check {a table at its levels over its whole range passes} -body {
    clamp::check_table sweep $good $isolo {ISO 3.0 VDD 3.0 VDDL 0.0 VSS 0.0} 0.03 4
} -result {}

test clamp-check-level {a supply away from its level fails} -body {
    clamp::check_table sweep $good $isolo {ISO 3.0 VDD 3.0 VDDL 1.08 VSS 0.0} 0.03 4
} -returnCodes error -result {VDDL sat at 0.00000000e+00 V in the sweep table, expected 1.08 V}

test clamp-check-count {a sweep with too few points fails} -body {
    clamp::check_table sweep $good $isolo {ISO 3.0 VDD 3.0 VDDL 0.0 VSS 0.0} 0.05 6
} -returnCodes error -result {the sweep table holds 4 points, expected 6 from 0 to 0.05 V}

test clamp-check-range {a sweep that stops short of the high level fails} -body {
    clamp::check_table sweep $good $isolo {ISO 3.0 VDD 3.0 VDDL 0.0 VSS 0.0} 0.04 4
} -returnCodes error -result {A runs from 0.00000000e+00 to 3.00000000e-02 V in the sweep table, expected 0 to 0.04 V}

test clamp-intervals {the steps reach the high level and none exceeds 10 mV} -body {
    lmap high {3.3 2.97 3.005 0.004} { clamp::intervals $high }
} -result {330 297 301 1}

# pick the worst
test clamp-largest-second {the larger value wins when it comes second} -body {
    clamp::largest {1.0 3.0 2.0} {a b c}
} -result {3.0 b}

test clamp-largest-first {the larger value wins when it comes first} -body {
    clamp::largest {3.0 1.0 2.0} {a b c}
} -result {3.0 a}

test clamp-largest-tie {the first of equal values is kept} -body {
    clamp::largest {2.0 2.0} {a b}
} -result {2.0 a}

test clamp-largest-empty {nothing to judge fails} -body {
    clamp::largest {} {}
} -returnCodes error -result {no value to judge}

set low [row 0.0 1e-9 -2e-11 2e-11]
set peak [row 1.5 2e-9 -5e-9 4e-9]
set high [row 3.3 5e-10 -3e-11 6e-9]

test clamp-current-first {each supply keeps its worst current when it comes first} -body {
    set result [isolo_figures [list $peak $low $high]]
    list [figure $result crowbar_vdd_na] [place $result crowbar_vdd_na] \
        [figure $result crowbar_vss_na] [place $result crowbar_vss_na] \
        [figure $result crowbar_na] [place $result crowbar_na]
} -result {5 {A 1.500 V} 6 {A 3.300 V} 6 {VSS, A 3.300 V}}

test clamp-current-second {each supply keeps its worst current when it comes later} -body {
    set result [isolo_figures [list $low $high $peak]]
    list [figure $result crowbar_vdd_na] [place $result crowbar_vdd_na] \
        [figure $result crowbar_vss_na] [place $result crowbar_vss_na] \
        [figure $result crowbar_na] [place $result crowbar_na]
} -result {5 {A 1.500 V} 6 {A 3.300 V} 6 {VSS, A 3.300 V}}

test clamp-current-supplies {the worst supply wins in either order} -body {
    set first [isolo_figures [list [row 0 0 -7e-9 1e-9]]]
    set second [isolo_figures [list [row 0 0 -1e-9 7e-9]]]
    list [figure $first crowbar_na] [place $first crowbar_na] [figure $second crowbar_na] [place $second crowbar_na]
} -result {7 {VDD, A 0.000 V} 7 {VSS, A 0.000 V}}

test clamp-distance-first {the output's worst distance wins when it comes first} -body {
    set result [isolo_figures [list $peak $low $high]]
    list [figure $result clamp_distance_v] [figure $result clamp_distance] [place $result clamp_distance]
} -result {2e-09 6.06061e-10 {A 1.500 V}}

test clamp-distance-second {the output's worst distance wins when it comes later} -body {
    set result [isolo_figures [list $high $low $peak]]
    list [figure $result clamp_distance_v] [figure $result clamp_distance] [place $result clamp_distance]
} -result {2e-09 6.06061e-10 {A 1.500 V}}

test clamp-distance-negative {an output below its rail counts by its magnitude} -body {
    figure [isolo_figures [list [row 0 -0.02 0 0] [row 1 0.01 0 0]]] clamp_distance_v
} -result 0.02

test clamp-distance-high {a cell that clamps high is judged from VDD} -body {
    set result [isolo_figures [list [row 0 3.3 0 0] [row 1 3.0 0 0]] [dict replace $isolo rail VDD]]
    list [figure $result clamp_distance_v] [figure $result clamp_distance] [place $result clamp_distance]
} -result {0.3 0.0909091 {A 1.000 V}}

test clamp-valid {the valid states give each supply's worst and name its state} -body {
    set result [isolo_figures [list $low]]
    list [figure $result leakage_valid_vdd_na] [place $result leakage_valid_vdd_na] \
        [figure $result leakage_valid_vddl_na] [figure $result leakage_valid_na]
} -result {0.04 {ISO released, A 3.300 V} 0 0.04}

test clamp-figures-names {the figures come in print order} -body {
    dict keys [lindex [isolo_figures [list $low]] 0]
} -result {clamp_distance clamp_distance_v crowbar_vdd_na crowbar_vddl_na crowbar_vss_na crowbar_na leakage_valid_vdd_na leakage_valid_vddl_na leakage_valid_vss_na leakage_valid_na}

# judge the limits of the spec rows: 10 nA per supply, 10% of VDD
proc verdicts {sweep} {
    lassign [isolo_figures $sweep] figures where
    set result {}
    foreach name {clamp_distance crowbar_vdd_na crowbar_na} {
        lappend result [clamp::verdict $name [dict get $figures $name]]
    }
    return $result
}

test clamp-limit-current-over {10.01 nA from VDD is over} -body {
    verdicts [list [row 0 0 -10.01e-9 1e-9]]
} -result {within over over}

test clamp-limit-current-under {9.99 nA from VDD is within} -body {
    verdicts [list [row 0 0 -9.99e-9 1e-9]]
} -result {within within within}

test clamp-limit-distance-over {an output 10.1% of VDD from its rail is over} -body {
    verdicts [list [row 0 [expr {0.101 * 3.3}] 0 0]]
} -result {over within within}

test clamp-limit-distance-under {an output 9.9% of VDD from its rail is within} -body {
    verdicts [list [row 0 [expr {0.099 * 3.3}] 0 0]]
} -result {within within within}

test clamp-limit-leakage {the valid-input leakage has no limit in the bench} -body {
    clamp::verdict leakage_valid_na 1e6
} -result {}

test clamp-report {the table marks the rows over their limit} -body {
    lassign [isolo_figures [list [row 0 0.5 -10.01e-9 1e-9]]] figures where
    set path [file join $work report.txt]
    write_text $path [clamp::report test $figures $where]
    lmap name {clamp_distance crowbar_vdd_na crowbar_vss_na crowbar_na leakage_valid_na} { table_verdict $path $name }
} -result {over over within over -}

# run the bench on broken input and broken simulator runs
test clamp-run-netlist {a missing netlist fails the run} -body {
    lassign [run_bench netlist typ [file join $cases no_such_cell.cdl]] status output message
    list $status $message
} -match glob -result {1 {clamp: cannot read *no_such_cell.cdl}}

test clamp-run-garbled {a garbled netlist line fails the run} -body {
    lassign [run_bench garbled typ [file join $cases isolo_garbled.cdl]] status output message
    list $status $message
} -result {1 {clamp: unparsed line 10: MNE stack enable VSS VSS sg13_hv_nmos m=1 w=1.12u 600.00n ng=2}}

test clamp-run-cell {a cell outside the table fails the run} -body {
    lassign [run_bench cell typ [file join $root cells plest_lsdn12_1 plest_lsdn12_1.cdl]] status output message
    list $status $message
} -result {1 {clamp: unknown cell plest_lsdn12_1, the bench knows plest_isolo_1}}

test clamp-run-crash {an ngspice crash fails the run} -body {
    set folder [fake_ngspice crash "" [file join $cases sweep_good.txt] 3]
    lassign [run_bench crash typ $schematic $folder] status output message
    list $status [lindex [split $message \n] 0]
} -match glob -result {1 {clamp: ngspice failed (*}}

test clamp-run-error {an ngspice error fails the run} -body {
    set folder [fake_ngspice error [file join $cases ngspice_error.txt] "" 0]
    lassign [run_bench error typ $schematic $folder] status output message
    list $status $message
} -match glob -result {1 {clamp: ngspice reported 'Error: Transient op failed, timestep too small', see *clamp.log}}

test clamp-run-silent {ngspice without tables fails the run} -body {
    set folder [fake_ngspice silent "" "" 0]
    lassign [run_bench silent typ $schematic $folder] status output message
    list $status $message
} -match glob -result {1 {clamp: cannot read *silent/clamp_sweep.txt}}

test clamp-run-column {a sweep without a supply's current fails the run} -body {
    set folder [fake_ngspice column "" [file join $cases sweep_missing_column.txt] 0]
    lassign [run_bench column typ $schematic $folder] status output message
    list $status $message
} -match glob -result {1 {clamp: *column/clamp_sweep.txt has 9 columns, expected 10}}

# simulate the cell at the slow corner, the extracted netlist when there is one
set netlist [expr {[file exists $extracted] ? $extracted : $schematic}]
if {![file exists $netlist]} { error "neither $extracted nor $schematic exists" }
puts "clamp: simulating [file tail $netlist] at ss, 125 C, VDD 3.00 V"
lassign [run_bench slow slow $netlist] status output message
set measured [printed $output]
puts "clamp: bench printed [join [lmap {name value} $measured {string cat $name { } $value}] {, }]"

test clamp-slow {the bench gives every figure} -body {
    list $status $message [dict keys $measured]
} -result {0 {} {clamp_distance clamp_distance_v crowbar_vdd_na crowbar_vddl_na crowbar_vss_na crowbar_na leakage_valid_vdd_na leakage_valid_vddl_na leakage_valid_vss_na leakage_valid_na}}

# cross-check the crowbar current with a plain deck on the same netlist
set folder [file join $work cross]
set pdk [file join $env(PDK_ROOT) ihp-sg13g2]
results::prepare $folder slow $pdk
regsub -all -line {^([Mm])} [read_text $netlist] {X\1} copy
write_text [file join $folder cell.spice] $copy
file copy -force [file join $cases crowbar_cross.sp] $folder
puts "clamp: simulating tests/cases/clamp/crowbar_cross.sp on [file tail $netlist]"
with_environment [results::environment plest_isolo_1 slow $netlist $folder "" $pdk] {
    set cross [bench::simulate $folder crowbar_cross.sp]
}
set crossed {}
foreach line [split $cross \n] {
    if {[regexp {^(cross_\w+)\s*=\s*(\S+)} $line -> name value]} { dict set crossed $name $value }
}
puts "clamp: plain deck measured [join [lmap {name value} $crossed {string cat $name { } $value}] {, }]"

# Tell whether two currents in nA agree within 1% of the larger.
proc agree {first second} {
    return [expr {abs($first - $second) <= 0.01 * max(abs($first), abs($second))}]
}

test clamp-cross-ports {the netlist has the port order that the plain deck assumes} -body {
    bench::ports [read_text $netlist] plest_isolo_1
} -result {A ISO Y VDD VDDL VSS}

test clamp-cross-floor {the compared current is well above ngspice's floor} -body {
    expr {abs([dict get $crossed cross_vdd]) > 10e-12}
} -result 1

test clamp-cross {the plain deck gives the bench's crowbar currents within 1%} -body {
    set vdd [expr {-[dict get $crossed cross_vdd] * 1e9}]
    set vddl [expr {[dict get $crossed cross_vddl] * 1e9}]
    set vss [expr {[dict get $crossed cross_vss] * 1e9}]
    list [agree $vdd [dict get $measured crowbar_vdd_na]] [agree $vddl [dict get $measured crowbar_vddl_na]] \
        [agree $vss [dict get $measured crowbar_vss_na]] \
        [agree [expr {max($vdd, $vddl, $vss)}] [dict get $measured crowbar_na]]
} -result {1 1 1 1}

# apply the polarity fault to a copy of the cell's sources and simulate its schematic
set faulted [file join $work fault_tree]
file delete -force $faulted
file mkdir [file join $faulted cells plest_isolo_1]
foreach name {plest_isolo_1.cdl plest_isolo_1.tcl} {
    file copy [file join $root cells plest_isolo_1 $name] [file join $faulted cells plest_isolo_1 $name]
}
puts "clamp: applying tests/faults/iso_polarity.patch to a copy"
set patched [catch {exec patch -p1 -d $faulted -i [file join $root tests faults iso_polarity.patch]} patch_output]
puts "clamp: simulating the faulted schematic at tt, 25 C"
lassign [run_bench inverted typ [file join $faulted cells plest_isolo_1 plest_isolo_1.cdl]] status output message
set inverted [printed $output]
puts "clamp: bench printed [join [lmap {name value} $inverted {string cat $name { } $value}] {, }]"

test clamp-fault-patch {the polarity fault applies to a copy of the cell} -body {
    list $patched [regexp -line {^MNE stack ISO VSS VSS } [read_text [file join $faulted cells plest_isolo_1 plest_isolo_1.cdl]]]
} -result {0 1}

test clamp-inverted {the faulted copy gives figures and marks both limits} -body {
    set table [file join $work inverted clamp_table.txt]
    list $status [dict size $inverted] [table_verdict $table clamp_distance] [table_verdict $table crowbar_na]
} -result {0 10 over over}

cleanupTests
