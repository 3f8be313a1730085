# Comparison table

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set work [file join $root build tests results]
source [file join $root bench results.tcl]

proc read_text {path} {
    set handle [open $path]
    fconfigure $handle -encoding utf-8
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

# Run the page writer on stand-in netlists with the bench stand-in in MODE.
proc run_results {name mode args} {
    global env work cases
    set folder [file join $work $name]
    file delete -force $folder
    foreach cell {plest_lsdn12_1 sg13g2_inv_1} {
        write_text [file join $folder extracted $cell.spice] "* stand-in\n"
    }
    set env(RESULTS_FAKE) $mode
    set arguments [dict merge [list \
        -cells plest_lsdn12_1 -kit sg13g2_inv_1 \
        -extracted [file join $folder extracted] -work [file join $folder runs] \
        -bench [file join $cases delay_results_bench.tcl] \
        -lef [file join $cases delay_results.lef] -kit_lef [file join $cases delay_results.lef] \
        -output [file join $folder results.md] -run "make results" -workers 2] $args]
    set status [catch {results::main $arguments} message]
    unset env(RESULTS_FAKE)
    return [list $status $message [file join $folder results.md]]
}

# Return the table rows of a page as lists of cells.
proc rows {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\| ([a-z]\S+) \|(.*)\|$} $line -> cell rest]} {
            lappend result [list $cell {*}[lmap field [split $rest |] {string trim $field}]]
        }
    }
    return $result
}

set lef [read_text [file join $cases delay_results.lef]]

# check the parts
test results-area {areas come from the SIZE of each macro} -body {
    list [format %.4f [results::area $lef plest_lsdn12_1]] [format %.4f [results::area $lef sg13g2_inv_1]]
} -result {18.1440 3.6288}

test results-area-absent {a macro missing from the LEF fails} -body {
    results::area $lef plest_lsdn12_2
} -returnCodes error -result {no SIZE for macro plest_lsdn12_2 in the LEF}

test results-area-no-size {a macro without SIZE fails} -body {
    results::area $lef no_size_1
} -returnCodes error -result {no SIZE for macro no_size_1 in the LEF}

test results-area-garbled {a SIZE without BY fails} -body {
    results::area $lef garbled_1
} -returnCodes error -result {macro garbled_1 has a garbled SIZE line: 'SIZE 0.96 3.78 ;'}

test results-area-unit {a SIZE with a unit attached fails} -body {
    results::area $lef unit_1
} -returnCodes error -result {macro unit_1 has a garbled SIZE line: 'SIZE 0.96um BY 3.78 ;'}

test results-collect {figures are read and progress lines skipped} -body {
    results::collect "delay: plest_lsdn12_1\nrise_ps = 128.0\nfall_ps = 249.0\ndistortion_ps = -121.0\nleakage_vdd_low_pa = 46.3\nleakage_vdd_high_pa = 21.19\n"
} -result {rise_ps 128.0 fall_ps 249.0 distortion_ps -121.0 leakage_vdd_low_pa 46.3 leakage_vdd_high_pa 21.19}

test results-collect-missing {a missing figure fails} -body {
    results::collect "rise_ps = 128.0\nfall_ps = 249.0\ndistortion_ps = -121.0\nleakage_vdd_low_pa = 46.3\n"
} -returnCodes error -result {figure leakage_vdd_high_pa is missing from the bench output}

test results-collect-garbled {a garbled figure fails} -body {
    results::collect "rise_ps = 12x8\n"
} -returnCodes error -result {figure rise_ps is not a number: '12x8'}

test results-current {currents keep three digits and never print as zero} -body {
    lmap value {1904.4 46.31 1.288 0.01234 1e-06} { results::current $value }
} -result {1904 46.3 1.29 0.0123 1e-06}

test results-corners {the corners agree with the signoff configuration} -body {
    set text [read_text [file join $root signoff plest_core.toml]]
    set found {}
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
        regexp -line {^name = "(\w+)"} $block -> name
        regexp -line {^process = "(\w+)"} $block -> process
        regexp -line {^vdd = ([0-9.]+)} $block -> vdd
        regexp -line {^temp = (-?[0-9]+)} $block -> temp
        regexp {vddh = ([0-9.]+)} $block -> vddh
        dict set found $name [list $process $temp [format %.2f $vdd] [format %.2f $vddh]]
    }
    set expected {}
    dict for {name values} $results::corners {
        dict set expected $name [list [dict get $values process] [dict get $values temp] \
            [format %.2f [dict get $values vdd]] [format %.2f [dict get $values vddh]]]
    }
    expr {$found eq $expected ? "agree" : "configuration $found, results.tcl $expected"}
} -result agree

test results-options-unknown {an unknown option fails} -body {
    results::options {-cell plest_lsdn12_1}
} -returnCodes error -result {unknown option -cell}

# run the page writer on stand-ins
puts "results: writing a page from the bench stand-in"
lassign [run_results good good] status message page

test results-page {the page is written} -body {
    list $status $message [file exists $page]
} -result {0 {} 1}

test results-page-generated {the page names its generator and the run} -body {
    set first [lindex [split [read_text $page] \n] 0]
    regexp {^<!-- Generated by bench/results.tcl with `make results` on \d{4}-\d\d-\d\d \d\d:\d\d UTC; do not edit. -->$} $first
} -result 1

test results-page-rows {each cell and corner gets its own run's figures} -body {
    rows [read_text $page]
} -result {{plest_lsdn12_1 18.14 3.30 120.0 25.0 95.0 3.30 14.5} {sg13g2_inv_1 3.63 1.20 120.0 25.0 95.0 3.30 12.5} {plest_lsdn12_1 18.14 3.00 108.0 125.0 -17.0 3.00 14.5} {sg13g2_inv_1 3.63 1.08 108.0 125.0 -17.0 3.00 12.5}}

test results-page-broken {a bench that fails at one corner fails the page} -body {
    lassign [run_results broken broken] status message path
    list $status $message [file exists $path]
} -result {1 {plest_lsdn12_1 at slow: the bench failed: delay: ngspice failed (stand-in)
sg13g2_inv_1 at slow: the bench failed: delay: ngspice failed (stand-in)} 0}

test results-page-garbled {garbled bench output fails the page} -body {
    lassign [run_results garbled garbled -kit {}] status message path
    list $status $message [file exists $path]
} -result {1 {plest_lsdn12_1 at typ: figure rise_ps is not a number: '1.2.3'
plest_lsdn12_1 at slow: figure rise_ps is not a number: '1.2.3'} 0}

test results-page-short {bench output without a figure fails the page} -body {
    lassign [run_results short short -cells {}] status message path
    list $status $message [file exists $path]
} -result {1 {sg13g2_inv_1 at typ: figure leakage_vdd_high_pa is missing from the bench output
sg13g2_inv_1 at slow: figure leakage_vdd_high_pa is missing from the bench output} 0}

test results-page-macro {a cell missing from the LEF fails the page} -body {
    lassign [run_results macro good -cells plest_lsdn12_2] status message path
    list $status $message
} -match glob -result {1 {*: no SIZE for macro plest_lsdn12_2 in the LEF}}

test results-page-no-netlist {a cell without an extracted netlist fails the page} -body {
    lassign [run_results extracted good -extracted [file join $work absent]] status message path
    list $status $message
} -match glob -result {1 {missing extracted netlist */absent/plest_lsdn12_1.spice}}

test results-page-lef {a missing LEF fails the page} -body {
    lassign [run_results lef good -lef [file join $work absent.lef]] status message path
    list $status $message
} -match glob -result {1 {cannot read */absent.lef}}

cleanupTests
