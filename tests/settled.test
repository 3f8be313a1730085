# Settled edge bench

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set bench [file join $root bench settled.tcl]
set work [file join $root build tests settled]
source [file join $root bench results.tcl]
source $bench

source [file join $root tcl files.tcl]
namespace import ::files::*

set library [file join $cases settled_ladder.lib]

# Write a copy of the case Liberty with one unique piece of text replaced
proc mutated_library {name old new} {
    global library work
    set text [read_text $library]
    if {[llength [split [string map [list $old \x01] $text] \x01]] != 2} {
        error "'$old' is not unique in the case Liberty"
    }
    file mkdir $work
    set path [file join $work $name.lib]
    write_text $path [string map [list $old $new] $text]
    return $path
}

# Return the figures of a settled edge in a dict, from levels and times
proc found {start quiet end input output} {
    return [dict create output_start $start output_quiet $quiet output_end $end \
        input_middle $input output_middle $output]
}

# Compare a falling edge at 2.4 V that ends 100 ns in
proc compare_fall {table_ps simulated_ps {start 2.4} {quiet 0.0} {end 0.0}} {
    set result [settled::compare [found $start $quiet $end 1e-10 [expr {1e-10 + $simulated_ps * 1e-12}]] \
        fall [expr {$table_ps * 1e-12}] 2.4 [dict create stop 1e-7]]
    return [dict map {name value} $result {format %.4f $value}]
}

# Run the bench at the typical corner in its own folder and return {status stdout stderr}.
proc run_bench {name netlist arguments} {
    global env bench work
    set folder [file join $work $name]
    set pdk [file join $env(PDK_ROOT) ihp-sg13g2]
    set header [results::prepare $folder typ $pdk]
    set settings [results::environment [file tail [file rootname $netlist]] typ $netlist $folder $header $pdk]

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

puts "settled: options"

test settled-options-1 {the table, slew and load are read, with the Liberty and netlist optional} -body {
    set options [settled::options {-table cell_fall -slew_ps 18.6 -load_ff 1}]
    list [dict get $options table] [format %.3g [dict get $options slew]] [format %.3g [dict get $options load]] \
        [dict get $options liberty] [dict get $options netlist]
} -result {cell_fall 1.86e-11 1e-15 {} {}}

test settled-options-2 {a missing load, an unknown table and a slew of zero fail} -body {
    list [catch {settled::options {-table cell_fall -slew_ps 18.6}} first] [string range $first 0 17] \
        [catch {settled::options {-table fall_transition -slew_ps 18.6 -load_ff 1}} second] $second \
        [catch {settled::options {-table cell_fall -slew_ps 0 -load_ff 1}} third] $third
} -result {1 {-load is missing; } 1 {-table needs cell_rise or cell_fall, not 'fall_transition'} 1 {-slew_ps needs a positive number, not '0'}}

puts "settled: Liberty entries"

test settled-entry-1 {a grid point reads exactly, and between points the table interpolates} -body {
    set fall [settled::entry $library plest_lsup24_1 A Y cell_fall 18.6e-12 1e-15]
    set rise [settled::entry $library plest_lsup24_1 A Y cell_rise [expr {(18.6e-12 + 2.5e-9) / 2}] 1e-15]
    list [format %.4g [dict get $fall delay]] [dict get $fall input_edge] \
        [format %.4g [dict get $rise delay]] [dict get $rise input_edge]
} -result {1.2e-09 fall 2e-09 rise}

test settled-entry-2 {a negative unate arc takes the other input edge} -body {
    set path [mutated_library negative positive_unate negative_unate]
    list [dict get [settled::entry $path plest_lsup24_1 A Y cell_fall 18.6e-12 1e-15] input_edge] \
        [dict get [settled::entry $path plest_lsup24_1 A Y cell_rise 18.6e-12 1e-15] input_edge]
} -result {rise fall}

test settled-entry-3 {a missing Liberty file fails} -body {
    settled::entry [file join $cases no_such.lib] plest_lsup24_1 A Y cell_fall 18.6e-12 1e-15
} -returnCodes error -match glob -result {*no_such.lib*}

test settled-entry-4 {a garbled value fails} -body {
    settled::entry [mutated_library garbled {"1.2, 2.2"} {"1.2, 2.x2"}] plest_lsup24_1 A Y cell_fall 18.6e-12 1e-15
} -returnCodes error -result {table cell_fall has '2.x2' in values}

test settled-entry-5 {a missing cell, table or arc fails} -body {
    list [catch {settled::entry $library plest_lsup33_1 A Y cell_fall 18.6e-12 1e-15} first] [string match "*holds 0 cells named plest_lsup33_1" $first] \
        [catch {settled::entry [mutated_library no_fall cell_fall cell_other] plest_lsup24_1 A Y cell_fall 18.6e-12 1e-15} second] [string match "*has 0 cell_fall tables from A" $second] \
        [catch {settled::entry $library plest_lsup24_1 ISO Y cell_fall 18.6e-12 1e-15} third] [string match "*has 0 timing groups from ISO" $third]
} -result {1 1 1 1 1 1}

test settled-entry-6 {a slew just past the table's range fails} -body {
    list [catch {settled::entry $library plest_lsup24_1 A Y cell_fall 2.5e-9 1e-15}] \
        [catch {settled::entry $library plest_lsup24_1 A Y cell_fall 2.501e-9 1e-15} message] $message
} -result {0 1 {slew 2.501 is outside the table's range 0.0186 to 2.5}}

test settled-entry-7 {a non-unate arc fails} -body {
    settled::entry [mutated_library non_unate positive_unate non_unate] plest_lsup24_1 A Y cell_fall 18.6e-12 1e-15
} -returnCodes error -match glob -result {*has timing_sense 'non_unate' from A}

puts "settled: comparison"

test settled-compare-1 {the table's error is a share of 5% of the simulated delay} -body {
    set result [compare_fall 1050 1000]
    list [dict get $result simulated_ps] [dict get $result table_ps] [dict get $result error_pct] \
        [dict get $result allowance_ps] [dict get $result error_to_allowance]
} -result {1000.0000 1050.0000 5.0000 50.0000 1.0000}

test settled-compare-2 {a table just past 5% on either side gives a share just above one, just inside just below} -body {
    lmap table {1050.1 949.9 1049.9 950.1} {dict get [compare_fall $table 1000] error_to_allowance}
} -result {1.0020 1.0020 0.9980 0.9980}

test settled-compare-3 {the allowance is the larger of 5% and 2 ps, whichever comes first} -body {
    list [dict get [compare_fall 31 30] allowance_ps] [dict get [compare_fall 31 30] error_to_allowance] \
        [dict get [compare_fall 80 60] allowance_ps] [dict get [compare_fall 40 40] allowance_ps]
} -result {2.0000 0.5000 3.0000 2.0000}

test settled-compare-4 {an output that starts 10% off its old level fails, just inside passes} -body {
    list [catch {compare_fall 1000 1000 2.1599} message] $message [catch {compare_fall 1000 1000 2.1601}]
} -result {1 {output starts at 2.1599 V, not within 0.24 V of 2.4 V} 0}

test settled-compare-5 {an output that has not reached its new level fails} -body {
    compare_fall 1000 1000 2.4 0.3 0.3
} -returnCodes error -result {output ends at 0.3 V, not within 0.24 V of 0.0 V}

test settled-compare-6 {an output that moves 1 mV in the last nanosecond fails, just under passes} -body {
    list [catch {compare_fall 1000 1000 2.4 0.0 0.00101} message] $message [catch {compare_fall 1000 1000 2.4 0.0 0.00099}]
} -result {1 {output moved 1.01 mV in the last nanosecond, more than 1.00 mV, so the cell has not settled} 0}

test settled-compare-7 {an output crossing before the input's fails} -body {
    settled::compare [found 2.4 0 0 2e-10 1e-10] fall 1e-9 2.4 [dict create stop 1e-7]
} -returnCodes error -match glob -result {output crosses its middle at 1e-10 s, outside the span*}

test settled-parse-1 {a failed measurement fails, as does a missing one} -body {
    set log "settled_figure input_middle = 1e-10\nsettled_figure output_middle = failed\n"
    list [catch {bench::parse $log settled_figure $settled::figures} first] $first \
        [catch {bench::parse "settled_figure input_middle = 1e-10\n" settled_figure $settled::figures} second] $second
} -result {1 {figure output_middle is not a number: 'failed'} 1 {figure output_middle is missing from the ngspice output}}

puts "settled: simulating the plest_lsup24_1 schematic at tt, 25 C, falling at 18.6 ps into 1 fF"

set ladder_cdl [file join $root cells plest_lsup24_1 plest_lsup24_1.cdl]

test settled-run-1 {the schematic falls from its operating point and prints every figure} -body {
    lassign [run_bench ladder $ladder_cdl [list -table cell_fall -slew_ps 18.6 -load_ff 1 -liberty $library]] status output message
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    list $status [dict keys $figures] [dict get $figures table_ps] [expr {[dict get $figures simulated_ps] > 500}]
} -result {0 {simulated_ps table_ps error_pct allowance_ps error_to_allowance} 1200.0000 1}

# Run the characteriser on one arc point of a netlist at the typical corner
# and return its edges
proc characterised {netlist row column} {
    global root work
    foreach part {measure deck pool characterise} {
        source [file join $root char $part.tcl]
    }
    set folder [file join $work characterised]
    file delete -force $folder
    file mkdir $folder
    file copy $netlist [file join $folder plest_lsup24_1.spice]
    array unset char::store
    set jobs {}
    foreach job [char::cell_jobs [file join $folder runs] typ plest_lsup24_1 $folder] {
        if {[dict get $job kind] eq "arc" && [dict get $job row] == $row && [dict get $job column] == $column} {
            lappend jobs $job
        }
    }
    set failures [char::run_jobs $jobs 1]
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    return $char::store([list typ plest_lsup24_1 arc A Y {} $row $column])
}

test settled-run-3 {the bench's fall matches the characteriser's on the same schematic, and the rise is another figure} -body {
    set netlist [file join $work ladder settled_cell.spice]
    set edges [characterised $netlist 0 0]
    set bench_fall [expr {[dict get $figures simulated_ps] * 1e-12}]
    set delays [dict create]
    foreach edge $edges {
        dict set delays [dict get $edge direction] [dict get $edge delay]
    }
    puts [format "settled: fall %.1f ps in the bench, %.1f ps in the characteriser, rise %.1f ps" \
        [expr {$bench_fall * 1e12}] [expr {[dict get $delays fall] * 1e12}] [expr {[dict get $delays rise] * 1e12}]]
    list [expr {abs([dict get $delays fall] - $bench_fall) <= 0.01 * $bench_fall}] \
        [expr {abs([dict get $delays rise] - $bench_fall) > 0.05 * $bench_fall}]
} -result {1 1}

test settled-run-2 {a netlist without the cell's subcircuit fails} -body {
    lassign [run_bench missing [file join $cases delay_no_subckt.spice] [list -table cell_fall -slew_ps 18.6 -load_ff 1 -liberty $library]] status output message
    list $status [string match "settled: *" $message]
} -result {1 1}

cleanupTests
