# Cell characterisation

set char_dir [file dirname [file normalize [info script]]]
foreach part {common corners cells logic measure deck pool} {
    source [file join $char_dir $part.tcl]
}

namespace eval char {
    # Reruns with a doubled window before a run fails
    variable rerun_limit 4

    variable store
    array set store {}
}

# Pick the first line of a run log that reports an error
proc char::log_error {folder} {
    set path [file join $folder ngspice.out]
    if {![file exists $path]} {
        return "no ngspice.out"
    }
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {error|singular|too small|aborted} $line]} {
            return [string trim $line]
        }
    }
    return "no error line in ngspice.out"
}

# Name a side state for a folder
proc char::state_name {state} {
    if {[dict size $state] == 0} {
        return none
    }
    set name ""
    dict for {pin value} $state {
        append name $pin$value
    }
    return $name
}

# Order a state by the cell's inputs
proc char::canonical {name state} {
    set result [dict create]
    foreach pin [pins_of $name input] {
        if {[dict exists $state $pin]} {
            dict set result $pin [dict get $state $pin]
        }
    }
    return $result
}

# Make the job of one arc point, for the input edges not yet measured
proc char::arc_job {runs corner name arc side row column netlist window attempt {input_edges {rise fall}} {kept {}}} {
    variable slews
    variable loads
    set slew [expr {[lindex $slews $row] * 1e-9}]
    set load [expr {[lindex $loads $column] * 1e-12}]
    set built [arc_deck $name $arc $side $slew $load $corner $netlist $window $input_edges]
    set tag "[dict get $arc input]_[dict get $arc output]_[state_name $side]_${row}_${column}"
    return [dict merge $built [dict create \
        label "$corner $name [dict get $arc input]->[dict get $arc output] [state_name $side] slew $row load $column" \
        folder [file join $runs $corner $name arc_$tag] \
        finish [namespace current]::finish_arc \
        kind arc corner $corner cell $name arc $arc side $side row $row column $column \
        netlist $netlist window $window attempt $attempt base $runs kept $kept]]
}

# Make the job of one leakage state
proc char::leak_job {runs corner name state netlist} {
    set built [leak_deck $name $state $corner $netlist]
    return [dict merge $built [dict create \
        label "$corner $name leakage [state_name $state]" \
        folder [file join $runs $corner $name leak_[state_name $state]] \
        finish [namespace current]::finish_leak \
        kind leak corner $corner cell $name state $state]]
}

# Check a finished run and read one of its waveforms
proc char::read_run {job status name stop} {
    set folder [dict get $job folder]
    if {$status ne "0"} {
        error "ngspice exited with status $status: [log_error $folder]"
    }
    set wave [read_wave [file join $folder $name] [dict get $job columns]]
    check_stop $wave $stop
    return $wave
}

# Finish an arc run: store it, or run its unsettled edges again in a wider
# window
proc char::finish_arc {job status} {
    variable store
    variable rerun_limit
    set attempt [dict get $job attempt]
    set waves [dict create]
    set kept [dict get $job kept]
    set short {}
    foreach edge [dict get $job edges] {
        set name [dict get $edge waveform]
        if {![dict exists $waves $name]} {
            dict set waves $name [read_run $job $status $name [dict get $edge stop]]
        }
        set measured [measure_edge [dict get $waves $name] $edge]
        set state [dict get $measured status]
        set step [next_step $state $attempt $rerun_limit]
        if {$step eq "fail"} {
            if {$state eq "short"} {
                error "[dict get $measured reason] after $attempt reruns"
            }
            error [dict get $measured reason]
        }
        if {$step eq "rerun"} {
            lappend short [dict get $edge input_edge] [dict get $measured reason]
            continue
        }
        dict set measured input_edge [dict get $edge input_edge]
        dict set measured direction [dict get $edge direction]
        dict set kept [dict get $edge input_edge] $measured
    }
    if {[llength $short] > 0} {
        set window [expr {2.0 * [dict get $job window]}]
        incr attempt
        set next [arc_job [dict get $job base] [dict get $job corner] [dict get $job cell] \
            [dict get $job arc] [dict get $job side] [dict get $job row] [dict get $job column] \
            [dict get $job netlist] $window $attempt [dict keys $short] $kept]
        dict set next note "[join [dict values $short] {; }]; rerun $attempt of $rerun_limit of the input's [join [dict keys $short] { and }] with a [format %.3g [expr {$window * 1e9}]] ns window"
        return $next
    }
    set measured_edges {}
    foreach input_edge {rise fall} {
        if {![dict exists $kept $input_edge]} {
            error "no measured input $input_edge"
        }
        lappend measured_edges [dict get $kept $input_edge]
    }
    set arc [dict get $job arc]
    set key [list [dict get $job corner] [dict get $job cell] arc [dict get $arc input] \
        [dict get $arc output] [dict get $job side] [dict get $job row] [dict get $job column]]
    set store($key) $measured_edges
    return ""
}

# Finish a leakage run
proc char::finish_leak {job status} {
    variable store
    set wave [read_run $job $status [dict get $job waveform] [dict get $job stop]]
    set name [dict get $job cell]
    set state [dict get $job state]
    set corner [dict get $job corner]
    set measured [measure_leak $wave $name $state $corner]
    if {[dict get $measured status] ne "ok"} {
        error [dict get $measured reason]
    }
    set store([list $corner $name leak [canonical $name $state]]) $measured
    return ""
}

# List the jobs of one cell at one corner
proc char::cell_jobs {runs corner name netlists} {
    variable slews
    variable loads
    variable window_base
    variable window_per_slew
    variable window_per_farad
    variable thresholds
    set netlist [file join $netlists $name.spice]
    set kind [dict get [cell $name] kind]
    set jobs {}

    # Skip taps and fillers with no devices
    if {$kind in {tap fill} && ![has_devices $netlist]} {
        return {}
    }

    # Leakage states
    foreach state [vectors [pins_of $name input]] {
        lappend jobs [leak_job $runs $corner $name $state $netlist]
    }

    # Arc points, each starting with a window for its slew and load
    set share [expr {0.01 * ([dict get $thresholds slew_upper] - [dict get $thresholds slew_lower])}]
    foreach arc [arcs $name] {
        if {[dict get $arc sense] eq "non_unate"} {
            error "$name: arc [dict get $arc input] to [dict get $arc output] is non-unate, which the characteriser does not handle"
        }
        foreach side [dict get $arc states] {
            for {set row 0} {$row < [llength $slews]} {incr row} {
                for {set column 0} {$column < [llength $loads]} {incr column} {
                    set ramp [expr {[lindex $slews $row] * 1e-9 / $share}]
                    set load [expr {[lindex $loads $column] * 1e-12}]
                    set window [expr {$window_base + $window_per_slew * $ramp + $window_per_farad * $load}]
                    lappend jobs [arc_job $runs $corner $name $arc $side $row $column $netlist $window 0]
                }
            }
        }
    }
    return $jobs
}

# Gather the runs of one cell at one corner into its tables
proc char::assemble {corner name} {
    variable store
    variable slews
    variable loads
    set kind [dict get [cell $name] kind]
    set result [dict create kind $kind]

    # Leakage per state and supply, and the worst state
    set states {}
    foreach state [vectors [pins_of $name input]] {
        set key [list $corner $name leak $state]
        if {[info exists store($key)]} {
            lappend states [dict create state $state power [dict get $store($key) power]]
        }
    }
    if {[llength $states] > 0} {
        dict set result leakage [dict create states $states worst [worst_leakage $states]]
    }

    # Tables of each arc, the slowest side state point by point
    set arc_results {}
    set charges [dict create]
    foreach arc [arcs $name] {
        set input [dict get $arc input]
        set output [dict get $arc output]
        set by_state {}
        foreach side [dict get $arc states] {
            set tables [dict create]
            for {set row 0} {$row < [llength $slews]} {incr row} {
                for {set column 0} {$column < [llength $loads]} {incr column} {
                    set key [list $corner $name arc $input $output $side $row $column]
                    if {![info exists store($key)]} {
                        error "$corner $name: no result for $input to $output, state '[when $side]', point $row $column"
                    }
                    set load [expr {[lindex $loads $column] * 1e-12}]
                    foreach edge $store($key) {
                        set direction [dict get $edge direction]
                        set after [canonical $name [dict merge $side [dict create $input [expr {[dict get $edge input_edge] eq "rise"}]]]]
                        set energies [edge_energies $corner $name $output $edge $after $load]
                        dict lappend tables cell_$direction [expr {[dict get $edge delay] * 1e9}]
                        dict lappend tables ${direction}_transition [expr {[dict get $edge slew] * 1e9}]
                        dict for {pin energy} $energies {
                            dict lappend tables [list $pin ${direction}_power] [expr {$energy * 1e12}]
                        }
                        if {$row == 0} {
                            dict lappend charges $input [dict get $edge input_edge] [dict get $edge input_charge]
                        }
                    }
                }
            }
            set shaped [dict create]
            dict for {table values} $tables {
                dict set shaped $table [reshape $values [llength $loads]]
            }
            lappend by_state $shaped
        }
        set merged [dict create]
        foreach table {cell_rise rise_transition cell_fall fall_transition} {
            dict set merged $table [table_greatest [lmap shaped $by_state {dict get $shaped $table}]]
        }

        # Energy tables of each power supply on its own
        set power [dict create]
        foreach pin [power_pins $name] {
            foreach table {rise_power fall_power} {
                dict set power $pin $table [table_greatest [lmap shaped $by_state {dict get $shaped [list $pin $table]}]]
            }
        }
        lappend arc_results [dict create input $input output $output sense [dict get $arc sense] \
            tables $merged power $power]
    }
    dict set result arcs $arc_results

    # Input capacitance from the charge of each edge at the least slew, the
    # greatest of those runs. On slower edges a pass device into the input,
    # as in plest_lsup24_1, also carries latch current, which is no
    # capacitance and nearly doubled the charge at 2.5 ns.
    set capacitance [dict create]
    dict for {input pairs} $charges {
        lassign [pin_levels $name $input $corner] low high
        set rises {}
        set falls {}
        foreach {edge charge} $pairs {
            if {$edge eq "rise"} {
                lappend rises [expr {$charge / ($high - $low) * 1e12}]
            } else {
                lappend falls [expr {-$charge / ($high - $low) * 1e12}]
            }
        }
        dict set capacitance $input [dict create rise [greatest $rises] fall [greatest $falls]]
    }
    dict set result capacitance $capacitance
    return $result
}

# Split a flat list into rows
proc char::reshape {values width} {
    set rows {}
    for {set index 0} {$index < [llength $values]} {incr index $width} {
        lappend rows [lrange $values $index [expr {$index + $width - 1}]]
    }
    return $rows
}

# Return the state with the greatest total leakage power
proc char::worst_leakage {states} {
    if {[llength $states] == 0} {
        error "no leakage states to pick the worst from"
    }
    set worst ""
    set most ""
    foreach entry $states {
        set total 0.0
        dict for {pin power} [dict get $entry power] {
            set total [expr {$total + $power}]
        }
        if {$most eq "" || $total > $most} {
            set worst [dict get $entry state]
            set most $total
        }
    }
    return [dict create state $worst power $most]
}

# Compute the internal energy of one edge from each power supply
#
# Each supply's energy is less its own leakage over the window. The load's
# charge is taken off the supply of the output only, on a rising edge.
proc char::edge_energies {corner name output edge after load} {
    variable store
    set key [list $corner $name leak $after]
    if {![info exists store($key)]} {
        error "$corner $name: no leakage result for state '[when $after]'"
    }
    set leak [dict get $store($key) power]
    set duration [dict get $edge duration]
    set charges [dict get $edge charges]
    set energies [dict create]
    foreach pin [power_pins $name] {
        set column "i([source $pin])"
        if {![dict exists $charges $column]} {
            error "$corner $name: no charge of supply $pin in the [dict get $edge direction] edge"
        }
        set volts [supply_voltage $name $pin $corner]
        dict set energies $pin [expr {$volts * [dict get $charges $column] - [dict get $leak $pin] * $duration}]
    }
    if {[dict get $edge direction] eq "rise"} {
        set power [dict get [cell $name] pins $output power]
        set volts [supply_voltage $name $power $corner]
        dict set energies $power [expr {[dict get $energies $power] - $load * $volts * [dict get $edge output_step]}]
    }
    return $energies
}

# Characterise the cells of a row kind at its corners
proc char::main {arguments} {
    variable root
    set settings [options $arguments [dict create row core corners "" cells "" \
        netlists [file join $root build extracted] runs [file join $root build char runs] \
        results [file join $root build char results] workers ""]]
    dict with settings {}
    set known [row_corners $row]
    if {$corners eq ""} {
        set corners $known
    }
    foreach corner $corners {
        if {$corner ni $known} {
            error "signoff/plest_$row.toml has no corner '$corner'"
        }
    }
    if {$cells eq ""} {
        set cells [row_cells $row]
    }
    if {$workers eq ""} {
        set workers [processors]
    }

    # List the jobs, longest windows first, in a run folder of the row's own,
    # so that the rows can be characterised side by side
    set runs [file join $runs $row]
    set jobs {}
    foreach corner $corners {
        file delete -force [file join $runs $corner]
        foreach name $cells {
            if {[dict get [cell $name] row] ne $row} {
                error "cell $name is no $row cell"
            }
            lappend jobs {*}[cell_jobs $runs $corner $name $netlists]
        }
    }
    set jobs [lsort -command [namespace current]::compare_jobs $jobs]
    puts "characterising [llength $cells] $row cells at [join $corners {, }]: [llength $jobs] runs on $workers workers"
    flush stdout

    set started [clock milliseconds]
    set failures [run_jobs $jobs $workers]
    if {[llength $failures] > 0} {
        puts stderr "[llength $failures] runs failed:"
        foreach failure $failures {
            puts stderr "  $failure"
        }
        exit 1
    }

    # Write the results of each corner
    foreach corner $corners {
        set data [dict create row $row corner $corner cells {}]
        foreach name $cells {
            dict set data cells $name [assemble $corner $name]
        }
        set path [file join $results ${row}_$corner.tcl]
        write_results $path char/characterise.tcl $data
        puts "wrote $path"
    }
    puts [format "characterisation took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# Order jobs: arcs with long windows first, so that the pool ends evenly
proc char::compare_jobs {first second} {
    set a [expr {[dict exists $first window] ? [dict get $first window] : 0}]
    set b [expr {[dict exists $second window] ? [dict get $second window] : 0}]
    return [expr {$a < $b ? 1 : ($a > $b ? -1 : 0)}]
}

if {[info script] eq $::argv0} {
    if {[catch {char::main $argv} message]} {
        char::quit $message
    }
}
