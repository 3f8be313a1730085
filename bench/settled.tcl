# Settled edge bench

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Source the delay bench once for its cell setups and port mapping, because
# sourcing it twice fails on its namespace import.
if {[info commands ::delay::top] eq ""} {
    source [file join [file dirname [file normalize [info script]]] delay.tcl]
}
foreach part {common corners cells logic libparse} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] char $part.tcl]
}

namespace eval settled {
    namespace import ::bench::*
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The input rests at its starting level from the operating point until
    # the lead, so that the edge meets a cell that has idled for ever.
    variable lead 100e-12

    # Allowance of a table entry against the simulated delay: the larger of
    # a share of the delay and an absolute floor
    variable share 0.05
    variable floor 2e-12

    # Step control of the delay bench, whose step study covers 0.5 ps
    variable longest_step 1e-9
    variable truncation 1e-4
    variable relative 1e-4

    # The output must start within the rail share of its old level, and end
    # within the settle tolerance of its new level and of its value one span
    # earlier.
    variable rail_share 0.1
    variable settle_span 1e-9
    variable settle_tolerance 1e-3
    variable end_margin 1e-12

    variable figures {input_middle output_middle output_start output_quiet output_end}
}

proc settled::fail {message} {
    puts stderr "settled: $message"
    exit 1
}

# Read the table, slew, load and optional Liberty file and netlist.
proc settled::options {arguments} {
    set result [dict create table "" slew "" load "" liberty "" netlist ""]
    set usage "usage: settled.tcl -table cell_rise|cell_fall -slew_ps PS -load_ff FF ?-liberty PATH? ?-netlist PATH?"
    if {[llength $arguments] % 2} { error $usage }
    foreach {option value} $arguments {
        switch -- $option {
            -table {
                if {$value ni {cell_rise cell_fall}} {
                    error "-table needs cell_rise or cell_fall, not '$value'"
                }
                dict set result table $value
            }
            -slew_ps - -load_ff {
                if {![regexp $bench::number $value] || $value <= 0} {
                    error "$option needs a positive number, not '$value'"
                }
                dict set result [expr {$option eq "-slew_ps" ? "slew" : "load"}] \
                    [expr {$value * ($option eq "-slew_ps" ? 1e-12 : 1e-15)}]
            }
            -liberty - -netlist {
                if {[string trim $value] eq ""} { error "$option needs a value" }
                dict set result [string range $option 1 end] $value
            }
            default { error "unknown option $option; $usage" }
        }
    }
    foreach key {table slew load} {
        if {[dict get $result $key] eq ""} { error "-$key is missing; $usage" }
    }
    return $result
}

# Name the committed Liberty file of a cell's row at a corner.
proc settled::liberty {cell corner} {
    variable root
    set row [dict get [char::cell $cell] row]
    return [file join $root lib [char::library_name $row $corner].lib]
}

# Return the table entry and the input edge of one arc at a slew and load.
# The sense of the arc gives the input edge that makes the table's output edge.
proc settled::entry {path cell input output table slew load} {
    set library [char::lib_read $path]
    set groups [lmap group [char::lib_groups $library cell] {
        expr {[char::lib_name $group] eq $cell ? $group : [continue]}
    }]
    if {[llength $groups] != 1} {
        error "$path holds [llength $groups] cells named $cell"
    }
    set pins [lmap pin [char::lib_groups [lindex $groups 0] pin] {
        expr {[char::lib_name $pin] eq $output ? $pin : [continue]}
    }]
    if {[llength $pins] != 1} {
        error "$cell in $path has [llength $pins] pins named $output"
    }
    set timings [lmap timing [char::lib_groups [lindex $pins 0] timing] {
        expr {[string trim [char::lib_value $timing related_pin] \"] eq $input ? $timing : [continue]}
    }]
    if {[llength $timings] != 1} {
        error "$cell/$output in $path has [llength $timings] timing groups from $input"
    }
    set timing [lindex $timings 0]
    set tables [char::lib_groups $timing $table]
    if {[llength $tables] != 1} {
        error "$cell/$output in $path has [llength $tables] $table tables from $input"
    }
    set sense [char::lib_value $timing timing_sense]
    switch -- $sense {
        positive_unate { set rising [expr {$table eq "cell_rise"}] }
        negative_unate { set rising [expr {$table eq "cell_fall"}] }
        default { error "$cell/$output in $path has timing_sense '$sense' from $input" }
    }
    set value [char::lib_interpolate [char::lib_table [lindex $tables 0]] [expr {$slew * 1e9}] [expr {$load * 1e12}]]
    return [dict create delay [expr {$value * 1e-9}] input_edge [expr {$rising ? "rise" : "fall"}]]
}

# Place the edge and the stop time.
proc settled::timing {setup slew load} {
    variable lead
    set ramp [expr {$slew / 0.6}]
    set settle [expr {[delay::settling $setup] + $delay::window_per_farad * $load}]
    return [dict create ramp $ramp begin $lead stop [expr {$lead + $ramp + $settle}]]
}

proc settled::deck {cell header netlist nodes levels held vin edge direction slew load} {
    variable truncation
    variable relative
    variable longest_step
    variable settle_span
    variable end_margin
    set timing [timing [delay::setup $cell] $slew $load]
    dict with timing {}
    set vout [dict get $levels VDD]
    lassign [expr {$edge eq "rise" ? [list 0 $vin] : [list $vin 0]}] start end
    set lines [delay::head "settled edge bench" $cell $header $netlist $nodes $levels $held]
    lappend lines \
        [format "VINPUT input 0 pwl(0 %g %.6g %g %.6g %g)" $start $begin $start [expr {$begin + $ramp}] $end] \
        [format "CLOAD output 0 %.6g" $load] \
        [format ".option reltol=%g trtol=%g" $relative $truncation] \
        ".control" \
        "set num_threads=1" \
        [format "tran %.6g %.6g 0 %.6g" $longest_step $stop $longest_step] \
        "meas tran input_middle when v(input)=[expr {$vin / 2.0}] $edge=1" \
        "meas tran output_middle when v(output)=[expr {$vout / 2.0}] $direction=LAST" \
        [format "meas tran output_start find v(output) at=%.6g" [expr {$begin / 2.0}]] \
        [format "meas tran output_quiet find v(output) at=%.6g" [expr {$stop - $end_margin - $settle_span}]] \
        [format "meas tran output_end find v(output) at=%.6g" [expr {$stop - $end_margin}]]
    foreach name $settled::figures {
        lappend lines "echo settled_figure $name = \$&$name"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Check the edge and compare the simulated delay with the table's.
proc settled::compare {found direction table_delay vout timing} {
    variable rail_share
    variable settle_tolerance
    variable share
    variable floor
    dict with found {}
    set rising [expr {$direction eq "rise"}]
    set old [expr {$rising ? 0.0 : $vout}]
    set new [expr {$rising ? $vout : 0.0}]
    if {abs($output_start - $old) > $rail_share * $vout} {
        error "output starts at $output_start V, not within [format %.3g [expr {$rail_share * $vout}]] V of $old V"
    }
    if {abs($output_end - $new) > $rail_share * $vout} {
        error "output ends at $output_end V, not within [format %.3g [expr {$rail_share * $vout}]] V of $new V"
    }
    if {abs($output_end - $output_quiet) > $settle_tolerance} {
        error [format "output moved %.2f mV in the last nanosecond, more than %.2f mV, so the cell has not settled" \
            [expr {abs($output_end - $output_quiet) * 1e3}] [expr {$settle_tolerance * 1e3}]]
    }
    if {$output_middle <= $input_middle || $output_middle >= [dict get $timing stop]} {
        error [format "output crosses its middle at %.5g s, outside the span from the input's %.5g s to the stop" \
            $output_middle $input_middle]
    }
    set simulated [expr {$output_middle - $input_middle}]
    set allowance [expr {max($share * $simulated, $floor)}]
    set error [expr {$table_delay - $simulated}]
    return [list simulated_ps [expr {$simulated * 1e12}] table_ps [expr {$table_delay * 1e12}] \
        error_pct [expr {100.0 * $error / $simulated}] allowance_ps [expr {$allowance * 1e12}] \
        error_to_allowance [expr {abs($error) / $allowance}]]
}

proc settled::main {arguments} {
    global env
    set options [options $arguments]
    set folder [setting SIGNOFF_DIR]
    set header [file normalize [setting SIGNOFF_HEADER]]
    set netlist [netlist [dict get $options netlist]]
    set corner [setting SIGNOFF_CORNER]
    set text [read_text $netlist]
    set cell [delay::top $text]
    set setup [delay::setup $cell]
    set held [delay::held $setup $cell A]
    set levels [delay::levels $setup]
    set vin [voltage [dict get $setup input]]
    set slew [dict get $options slew]
    set load [dict get $options load]
    set table [dict get $options table]
    set path [dict get $options liberty]
    if {$path eq ""} { set path [liberty $cell $corner] }

    # look the entry up
    set entry [entry $path $cell A Y $table $slew $load]
    set edge [dict get $entry input_edge]
    set direction [string range $table 5 end]
    puts [format "settled: %s %s at corner %s from %s, %.4g ps slew, %.4g fF load, input %s from its operating point" \
        $cell $table $corner [file tail $path] [expr {$slew * 1e12}] [expr {$load * 1e15}] \
        [expr {$edge eq "rise" ? "rising" : "falling"}]]

    # write the deck, with a schematic's devices made subcircuit calls
    set held_levels {}
    dict for {port level} $held {
        dict set held_levels $port [expr {$level eq "high" ? $vin : 0}]
    }
    set nodes [delay::connect [ports $text $cell] [dict keys $levels] A $held]
    file mkdir $folder
    set copy [delay::instances $text]
    if {$copy ne ""} {
        set netlist [file join [file normalize $folder] settled_cell.spice]
        write_text $netlist $copy
    }
    write_text [file join $folder settled.sp] \
        [deck $cell $header $netlist $nodes $levels $held_levels $vin $edge $direction $slew $load]

    # simulate and print the figures
    set log [simulate $folder settled.sp]
    set found [parse $log settled_figure $settled::figures]
    foreach {name value} [compare $found $direction [dict get $entry delay] [dict get $levels VDD] [timing $setup $slew $load]] {
        puts "$name = [format %.4f $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {settled::main $argv} message]} {
        settled::fail $message
    }
}
