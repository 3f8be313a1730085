# Comparison table

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set work [file join $root build tests results]
source [file join $root bench results.tcl]

source [file join $root tcl files.tcl]
namespace import ::files::*

# Run the page writer on stand-in netlists with the bench stand-in in MODE.
proc run_results {name mode args} {
    global env work cases
    set folder [file join $work $name]
    file delete -force $folder
    foreach cell {plest_lsdn12_1 plest_lsup24_1 plest_isolo_1 sg13g2_inv_1} {
        write_text [file join $folder extracted $cell.spice] "* stand-in\n"
    }
    set env(RESULTS_FAKE) $mode
    set arguments [dict merge [list \
        -cells {plest_lsdn12_1 plest_lsup24_1} -kit sg13g2_inv_1 \
        -extracted [file join $folder extracted] -work [file join $folder runs] \
        -bench [file join $cases delay_results_bench.tcl] \
        -lef [list [file join $cases delay_results.lef] [file join $cases char_ladder.lef]] \
        -kit_lef [file join $cases delay_results.lef] \
        -output [file join $folder results.md] -run "make results" -workers 2] $args]
    set status [catch {results::main $arguments} message]
    unset env(RESULTS_FAKE)
    return [list $status $message [file join $folder results.md]]
}

# Return the table rows of a page as lists of cells.
proc rows {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\| ([a-z][^|]*?) \|(.*)\|$} $line -> cell rest]} {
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

set core_output "delay: plest_lsdn12_1\nrise_ps = 128.0\nfall_ps = 249.0\ndistortion_ps = -121.0\nleakage_vdd_low_pa = 46.3\nleakage_vdd_high_pa = 21.19\nenergy_vdd_rise_fj = 5.355\nenergy_vdd_fall_fj = 19.83\n"
set vbias_output "leakage_vbias_low_pa = 156.8\nleakage_vbias_high_pa = -279.9\nenergy_vbias_rise_fj = -49.95\nenergy_vbias_fall_fj = 30.57\n"

test results-collect {figures are read and progress lines skipped} -body {
    results::collect $core_output VDD
} -result {rise_ps 128.0 fall_ps 249.0 distortion_ps -121.0 leakage_vdd_low_pa 46.3 leakage_vdd_high_pa 21.19 energy_vdd_rise_fj 5.355 energy_vdd_fall_fj 19.83}

test results-collect-missing {a missing figure fails} -body {
    results::collect [string map {"leakage_vdd_high_pa = 21.19\n" ""} $core_output] VDD
} -returnCodes error -result {figure leakage_vdd_high_pa is missing from the bench output}

test results-collect-energy {a missing energy fails} -body {
    results::collect [string map {"energy_vdd_fall_fj = 19.83\n" ""} $core_output] VDD
} -returnCodes error -result {figure energy_vdd_fall_fj is missing from the bench output}

test results-collect-vbias {the ladder's VBIAS figures are read} -body {
    dict get [results::collect $core_output$vbias_output {VDD VBIAS}] leakage_vbias_high_pa
} -result -279.9

test results-collect-no-vbias {a ladder run without its VBIAS figures fails} -body {
    results::collect [string map {"leakage_vbias_low_pa = 156.8\n" ""} $core_output$vbias_output] {VDD VBIAS}
} -returnCodes error -result {figure leakage_vbias_low_pa is missing from the bench output}

test results-collect-garbled {a garbled figure fails} -body {
    results::collect "rise_ps = 12x8\n" VDD
} -returnCodes error -result {figure rise_ps is not a number: '12x8'}

test results-current {currents keep three digits and never print as zero} -body {
    lmap value {1904.4 46.31 1.288 0.01234 1e-06} { results::current $value }
} -result {1904 46.3 1.29 0.0123 1e-06}

test results-current-negative {a current that the supply sinks keeps its sign and digits} -body {
    lmap value {-279.9 -46.31 -1.288 -0.01234} { results::current $value }
} -result {-280 -46.3 -1.29 -0.0123}

test results-supply-kind {each supply of the bench is named, and an unknown one fails} -body {
    set kinds {}
    foreach cell {sg13g2_inv_1 plest_lsup24_1} {
        dict for {port supply} [dict get [delay::setup $cell] supplies] { lappend kinds "$port [results::supply_kind $supply]" }
    }
    list $kinds [catch {results::supply_kind {variable SIGNOFF_VDD24 share 0.4}} message] $message
} -result {{{VDD core} {VDD 2.4 V ladder} {VBIAS ladder bias}} 1 {no name for a supply at 0.4 of SIGNOFF_VDD24}}

test results-supply-kind-high {the isolation cell's VDDL is named as the core track it passes on} -body {
    set kinds {}
    dict for {port supply} [dict get [delay::setup plest_isolo_1] supplies] { lappend kinds "$port [results::supply_kind $supply]" }
    set kinds
} -result {{VDD 3.3 V periphery} {VDDL core track, unused}}

test results-supply-kind-gate {the up-shifter's VDDL is named as a core supply that drives gates only} -body {
    set kinds {}
    dict for {port supply} [dict get [delay::setup plest_lsup33_1] supplies] { lappend kinds "$port [results::supply_kind $supply]" }
    set kinds
} -result {{VDD 3.3 V periphery} {VDDL core, gates only}}

test results-rows {a cell with two inputs gets a row for each, a cell with one a single row} -body {
    list [results::rows plest_isolo_1 [delay::setup plest_isolo_1]] [results::rows plest_lsdn12_1 [delay::setup plest_lsdn12_1]]
} -result {{{plest_isolo_1 from A} {-input A} {plest_isolo_1 from ISO} {-input ISO}} {plest_lsdn12_1 {}}}

test results-area-second {an area is found in the second LEF, and a cell in neither fails} -body {
    set texts [dict create first.lef $lef second.lef [read_text [file join $cases char_ladder.lef]]]
    list [format %.4f [results::find_area $texts plest_lsup24_1]] \
        [catch {results::find_area $texts plest_lsup24_2} message] $message
} -result {29.0304 1 {no SIZE for macro plest_lsup24_2 in first.lef, second.lef}}

test results-area-garbled-first {a garbled SIZE in the first LEF fails before the second is read} -body {
    set texts [dict create first.lef $lef second.lef "MACRO garbled_1\n  SIZE 0.96 BY 3.78 ;\nEND garbled_1\n"]
    results::find_area $texts garbled_1
} -returnCodes error -result {first.lef: macro garbled_1 has a garbled SIZE line: 'SIZE 0.96 3.78 ;'}

# Write a copy of the good corner case with each old text, which must occur
# once, replaced by its new text; slow_high becomes slow.
proc corner_case {name {changes {}}} {
    global cases work
    set text [string map {{"slow_high"} {"slow"}} [read_text [file join $cases corners_good.toml]]]
    foreach {old new} $changes {
        if {[llength [split [string map [list $old \x01] $text] \x01]] != 2} { error "'$old' is not unique" }
        set text [string map [list $old $new] $text]
    }
    set path [file join $work configurations $name.toml]
    write_text $path $text
    return $path
}

# Load corners and return the status and message with folders cut off.
proc load_status {paths} {
    set status [catch {results::load_corners $paths} message]
    return [list $status [string map [list [file join $::work configurations]/ ""] $message]]
}

test results-corners {the committed configurations give typ and slow with the values of each} -body {
    set corners [results::load_corners $results::configurations]
    set verdicts [list [dict keys $corners] [lmap {corner values} $corners {dict get $values name}]]
    foreach path $results::configurations {
        dict for {corner entry} [char::read_corners $path] {
            if {![dict exists $corners $corner]} continue
            set expected [dict merge [dict create process [dict get $entry process] temp [dict get $entry temp] \
                vdd [dict get $entry vdd]] [dict get $entry params] [dict create name [dict get $corners $corner name]]]
            lappend verdicts [expr {[dict get $corners $corner] eq $expected ? "agree" : "[file tail $path] $corner differs"}]
        }
    }
    set verdicts
} -result {{typ slow} {Typical Slow} agree agree agree agree agree agree}

test results-corners-case {the corners of a case read with their values and titles} -body {
    results::load_corners [list [corner_case good]]
} -result {typ {process tt temp 25 vdd 1.20 vddh 3.30 vdd24 2.40 vbias 1.20 name Typical} slow {process ss temp -40 vdd 1.08 vddh 3.60 vdd24 2.16 vbias 1.08 name Slow}}

test results-corners-differ {a corner at two temperatures fails, in either order} -body {
    set first [corner_case good]
    set second [corner_case hot {"temp = -40" "temp = 125"}]
    list [load_status [list $first $second]] [load_status [list $second $first]]
} -result {{1 {corner slow differs between good.toml and hot.toml: temp -40 against 125}} {1 {corner slow differs between hot.toml and good.toml: temp 125 against -40}}}

test results-corners-param {a corner that lacks a parameter in one configuration fails} -body {
    load_status [list [corner_case good] [corner_case no_vbias {", vbias = 1.08\}" "\}"}]]
} -result {1 {corner slow differs between good.toml and no_vbias.toml: vbias 1.08 against none}}

test results-corners-written {the same numbers written apart agree} -body {
    dict get [results::load_corners [list [corner_case good] [corner_case short {"vdd = 1.08" "vdd = 1.080"}]]] slow vdd
} -result 1.08

test results-corners-missing {a printed corner that no configuration has fails} -body {
    load_status [list [corner_case no_slow {{name = "slow"} {name = "fast"}}]]
} -result {1 {no configuration has the corner slow}}

test results-corners-garbled {a garbled configuration fails} -body {
    load_status [list [corner_case garbled {"temp = 25" "temp 25"}]]
} -result {1 {garbled.toml:14: unparsed line in a corner table: temp 25}}

test results-corners-no-file {a missing configuration fails} -body {
    load_status [list [file join $work configurations absent.toml]]
} -result {1 {missing configuration absent.toml}}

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
    set first [lindex [split [read_text $page page utf-8] \n] 0]
    regexp {^<!-- Generated by bench/results.tcl with `make results` on \d{4}-\d\d-\d\d \d\d:\d\d UTC; do not edit. -->$} $first
} -result 1

test results-page-rows {each cell and corner gets its own run's figures} -body {
    rows [read_text $page page utf-8]
} -result {{plest_lsdn12_1 18.14 3.30 1.20 120.0 25.0 95.0} {plest_lsup24_1 29.03 1.20 2.40 120.0 25.0 95.0} {sg13g2_inv_1 3.63 1.20 1.20 120.0 25.0 95.0} {plest_lsdn12_1 {VDD (core)} 1.20 24.00 14.00 3.30 14.5} {plest_lsup24_1 {VDD (2.4 V ladder)} 2.40 24.00 14.00 3.30 14.5} {plest_lsup24_1 {VBIAS (ladder bias)} 1.20 -25.00 0.50 1.20 -1.20} {sg13g2_inv_1 {VDD (core)} 1.20 24.00 12.00 3.30 12.5} {plest_lsdn12_1 18.14 3.00 1.08 108.0 125.0 -17.0} {plest_lsup24_1 29.03 1.08 2.16 108.0 125.0 -17.0} {sg13g2_inv_1 3.63 1.08 1.08 108.0 125.0 -17.0} {plest_lsdn12_1 {VDD (core)} 1.08 21.60 14.00 3.00 14.5} {plest_lsup24_1 {VDD (2.4 V ladder)} 2.16 21.60 14.00 3.00 14.5} {plest_lsup24_1 {VBIAS (ladder bias)} 1.08 -125.00 0.50 1.08 -1.08} {sg13g2_inv_1 {VDD (core)} 1.08 21.60 12.00 3.00 12.5}}

test results-page-intro {the page names the compared cells as a sentence does} -body {
    regexp {data input \(plest_lsdn12_1 and plest_lsup24_1\) with the kit's sg13g2_inv_1, so} [read_text $page page utf-8]
} -result 1

test results-page-broken {a bench that fails at one corner fails the page} -body {
    lassign [run_results broken broken] status message path
    list $status $message [file exists $path]
} -result {1 {plest_lsdn12_1 at slow: the bench failed: delay: ngspice failed (stand-in)
plest_lsup24_1 at slow: the bench failed: delay: ngspice failed (stand-in)
sg13g2_inv_1 at slow: the bench failed: delay: ngspice failed (stand-in)} 0}

test results-page-garbled {garbled bench output fails the page} -body {
    lassign [run_results garbled garbled -kit {}] status message path
    list $status $message [file exists $path]
} -result {1 {plest_lsdn12_1 at typ: figure rise_ps is not a number: '1.2.3'
plest_lsdn12_1 at slow: figure rise_ps is not a number: '1.2.3'
plest_lsup24_1 at typ: figure rise_ps is not a number: '1.2.3'
plest_lsup24_1 at slow: figure rise_ps is not a number: '1.2.3'} 0}

test results-page-short {bench output without a figure fails the page} -body {
    lassign [run_results short short -cells {}] status message path
    list $status $message [file exists $path]
} -result {1 {sg13g2_inv_1 at typ: figure leakage_vdd_high_pa is missing from the bench output
sg13g2_inv_1 at slow: figure leakage_vdd_high_pa is missing from the bench output} 0}

test results-page-macro {a cell missing from the LEF fails the page} -body {
    lassign [run_results macro good -cells plest_lsdn12_2] status message path
    list $status $message
} -match glob -result {1 {no SIZE for macro plest_lsdn12_2 in */delay_results.lef, */char_ladder.lef}}

test results-page-no-vbias {a ladder run without its VBIAS figures fails the page} -body {
    lassign [run_results no_vbias no_vbias] status message path
    list $status $message [file exists $path]
} -result {1 {plest_lsup24_1 at typ: figure leakage_vbias_low_pa is missing from the bench output
plest_lsup24_1 at slow: figure leakage_vbias_low_pa is missing from the bench output} 0}

test results-page-no-netlist {a cell without an extracted netlist fails the page} -body {
    lassign [run_results extracted good -extracted [file join $work absent]] status message path
    list $status $message
} -match glob -result {1 {missing extracted netlist */absent/plest_lsdn12_1.spice}}

test results-page-lef {a missing LEF fails the page} -body {
    lassign [run_results lef good -lef [file join $work absent.lef]] status message path
    list $status $message
} -match glob -result {1 {cannot read */absent.lef}}

test results-page-configurations {the page takes each corner's values from the configurations} -body {
    lassign [run_results configured good -cells plest_lsdn12_1 -configurations [list [corner_case page]]] status message path
    set result [list $status $message]
    foreach row [rows [read_text $path page utf-8]] {
        if {[lindex $row 0] eq "plest_lsdn12_1"} { lappend result $row }
    }
    set result
} -result {0 {} {plest_lsdn12_1 18.14 3.30 1.20 120.0 25.0 95.0} {plest_lsdn12_1 {VDD (core)} 1.20 24.00 14.00 3.30 14.5} {plest_lsdn12_1 18.14 3.60 1.08 108.0 -40.0 148.0} {plest_lsdn12_1 {VDD (core)} 1.08 21.60 14.00 3.60 14.5}}

test results-page-differ {a corner that two configurations give apart fails the page} -body {
    set paths [list [corner_case page] [corner_case page_hot {"temp = -40" "temp = 125"}]]
    lassign [run_results differ good -configurations $paths] status message path
    list $status [string map [list [file join $work configurations]/ ""] $message] [file exists $path]
} -result {1 {corner slow differs between page.toml and page_hot.toml: temp -40 against 125} 0}

# run the page writer with the isolation cell
set high_lef [list [file join $cases delay_results.lef] [file join $cases char_ladder.lef] [file join $cases results_high.lef]]
puts "results: writing a page with plest_isolo_1 from the bench stand-in"
lassign [run_results isolo good -cells {plest_lsdn12_1 plest_isolo_1} -lef $high_lef] isolo_status isolo_message isolo_page

test results-isolo-page {the page with the isolation cell is written} -body {
    list $isolo_status $isolo_message [file exists $isolo_page]
} -result {0 {} 1}

test results-isolo-rows {the isolation cell has a row from each input, each with its own run's figures} -body {
    set result {}
    foreach row [rows [read_text $isolo_page page utf-8]] {
        if {[string match plest_isolo_1* [lindex $row 0]]} { lappend result $row }
    }
    set result
} -result {{{plest_isolo_1 from A} 10.89 3.30 3.30 121.0 25.0 95.0} {{plest_isolo_1 from ISO} 10.89 3.30 3.30 123.0 25.0 95.0} {{plest_isolo_1 from A} {VDD (3.3 V periphery)} 3.30 24.00 13.00 3.30 13.5} {{plest_isolo_1 from A} {VDDL (core track, unused)} 1.20 0.00 1.00 0 0} {{plest_isolo_1 from ISO} {VDD (3.3 V periphery)} 3.30 24.00 13.00 3.30 13.5} {{plest_isolo_1 from ISO} {VDDL (core track, unused)} 1.20 0.00 3.00 0 0} {{plest_isolo_1 from A} 10.89 3.00 3.00 109.0 125.0 -17.0} {{plest_isolo_1 from ISO} 10.89 3.00 3.00 111.0 125.0 -17.0} {{plest_isolo_1 from A} {VDD (3.3 V periphery)} 3.00 21.60 13.00 3.00 13.5} {{plest_isolo_1 from A} {VDDL (core track, unused)} 1.08 0.00 1.00 0 0} {{plest_isolo_1 from ISO} {VDD (3.3 V periphery)} 3.00 21.60 13.00 3.00 13.5} {{plest_isolo_1 from ISO} {VDDL (core track, unused)} 1.08 0.00 3.00 0 0}}

test results-isolo-single {the single-input cell beside it keeps its one row} -body {
    set result {}
    foreach row [rows [read_text $isolo_page page utf-8]] {
        if {[string match plest_lsdn12_1* [lindex $row 0]]} { lappend result [lindex $row 0] }
    }
    set result
} -result {plest_lsdn12_1 plest_lsdn12_1 plest_lsdn12_1 plest_lsdn12_1}

test results-isolo-text {the page says how the isolation cell's inputs are held and that VDDL passes through} -body {
    set text [read_text $isolo_page page utf-8]
    list [regexp {from A, with ISO held at 0 V, and from ISO, with A held at the periphery level} $text] \
        [regexp {passes through its cell \(VDDL of plest_isolo_1\)} $text]
} -result {1 1}

test results-isolo-no-vddl {an isolation cell run without its VDDL figures fails the page for both inputs} -body {
    lassign [run_results isolo_no_vddl no_vddl -cells plest_isolo_1 -kit {} -lef $high_lef] status message path
    list $status $message [file exists $path]
} -result {1 {plest_isolo_1 from A at typ: figure leakage_vddl_low_pa is missing from the bench output
plest_isolo_1 from A at slow: figure leakage_vddl_low_pa is missing from the bench output
plest_isolo_1 from ISO at typ: figure leakage_vddl_low_pa is missing from the bench output
plest_isolo_1 from ISO at slow: figure leakage_vddl_low_pa is missing from the bench output} 0}

test results-isolo-no-lef {the isolation cell without the high LEF fails the page} -body {
    lassign [run_results isolo_no_lef good -cells plest_isolo_1 -kit {}] status message path
    list $status $message
} -match glob -result {1 {no SIZE for macro plest_isolo_1 in */delay_results.lef, */char_ladder.lef}}

cleanupTests
