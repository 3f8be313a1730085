# Waveform measurements

namespace eval char {
    # Share of the swing within which an output counts as settled
    variable settle_share 0.01

    # Share of the swing within which an output must start at its old level
    variable start_share 0.1
}

# Read a waveform written by wrdata with a header, checking its columns
proc char::read_wave {path columns} {
    set lines [split [string trim [read_text $path "ngspice result"]] \n]
    if {[llength $lines] < 2} {
        error "garbled ngspice result $path: no data rows"
    }
    if {[catch {list {*}[string tolower [lindex $lines 0]]} header]} {
        error "garbled ngspice result $path: unreadable header"
    }
    set expected [list {*}[string tolower [linsert $columns 0 time]]]
    if {$header ne $expected} {
        error "garbled ngspice result $path: columns '[join $header]', expected '[join $expected]'"
    }
    set width [llength $expected]
    set data [lrepeat $width {}]
    set last -Inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != $width} {
            error "garbled ngspice result $path line $number: '$line'"
        }
        foreach field $line {
            if {![string is double -strict $field] || $field in {NaN nan Inf -Inf inf -inf}} {
                error "garbled ngspice result $path line $number: '$field' is no number"
            }
        }
        set time [lindex $line 0]
        if {$time < $last} {
            error "garbled ngspice result $path line $number: time runs backwards"
        }
        set last $time
        for {set index 0} {$index < $width} {incr index} {
            lset data $index end+1 [lindex $line $index]
        }
    }
    set wave [dict create]
    foreach name $expected values $data {
        dict set wave $name $values
    }
    return $wave
}

# Check that a run reached its stop time
proc char::check_stop {wave stop} {
    set times [dict get $wave time]
    set end [lindex $times end]
    if {$end < $stop * (1.0 - 1e-6)} {
        error "simulation stopped at [format %.4g $end] s of [format %.4g $stop] s"
    }
}

# Interpolate a waveform at one time inside the simulated window
proc char::value_at {times values time} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$time < $first || $time > $last} {
        error "time [format %.4g $time] s is outside the simulated window [format %.4g $first] to [format %.4g $last] s"
    }
    set count [llength $times]
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Find the last crossing of a level in one direction between two times
proc char::crossing {times values level direction from to} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$from < $first || $to > $last} {
        error "search window [format %.4g $from] to [format %.4g $to] s is outside the simulated window [format %.4g $first] to [format %.4g $last] s"
    }
    if {$direction ni {rise fall}} {
        error "unknown direction '$direction'"
    }
    set found ""
    set previous_time ""
    set previous_value ""
    foreach time $times value $values {
        if {$time < $from} {
            set previous_time $time
            set previous_value $value
            continue
        }
        if {$time > $to} {
            break
        }
        if {$previous_time ne ""} {
            if {$direction eq "rise"} {
                set hit [expr {$previous_value < $level && $value >= $level}]
            } else {
                set hit [expr {$previous_value > $level && $value <= $level}]
            }
            if {$hit} {
                set crossed [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
                if {$crossed >= $from} {
                    set found $crossed
                }
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# Integrate a waveform between two times inside the simulated window
#
# ngspice can write two points at the time of a breakpoint, the second one
# already on the new slope. Each segment is integrated on its own, so the
# window takes the value before a breakpoint at its end and the value after
# it at its start, however long the step that leads up to it.
proc char::integral {times values from to} {
    # Check both ends against the simulated window
    foreach time [list $from $to] {
        value_at $times $values $time
    }
    set sum 0.0
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time > $from && $previous_time < $to && $time > $previous_time} {
            set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
            set start [expr {max($previous_time, $from)}]
            set stop [expr {min($time, $to)}]
            set start_value [expr {$previous_value + $slope * ($start - $previous_time)}]
            set stop_value [expr {$previous_value + $slope * ($stop - $previous_time)}]
            set sum [expr {$sum + 0.5 * ($start_value + $stop_value) * ($stop - $start)}]
        }
        if {$time >= $to} {
            break
        }
        set previous_time $time
        set previous_value $value
    }
    return $sum
}

# Measure one edge of an arc run
#
# The status is short when the output has not settled by the end of the
# window, which a wider window mends, and broken for anything else.
proc char::measure_edge {wave edge} {
    variable settle_share
    variable start_share
    variable thresholds
    dict with edge {}
    set times [dict get $wave time]

    # Take a window end within rounding of the stop time as the stop time
    set last [lindex $times end]
    if {$to > $last && $to - $last <= 1e-6 * $to} {
        set to $last
    }
    set input [dict get $wave [string tolower $input_column]]
    set output [dict get $wave [string tolower $output_column]]

    # Check the levels at both ends of the window
    set swing [expr {$output_high - $output_low}]
    set begin [value_at $times $output $from]
    set end [value_at $times $output $to]
    if {$direction eq "rise"} {
        set old $output_low
        set new $output_high
    } else {
        set old $output_high
        set new $output_low
    }
    if {abs($begin - $old) > $start_share * $swing} {
        return [dict create status broken reason "output starts at [format %.3f $begin] V, not at [format %.3f $old] V"]
    }
    if {abs($end - $new) > $settle_share * $swing} {
        return [dict create status short reason "output at [format %.3f $end] V at the end of the window, not yet [format %.3f $new] V"]
    }

    # Find the crossings
    set input_middle [expr {$input_low + 0.01 * [dict get $thresholds delay] * ($input_high - $input_low)}]
    set input_time [crossing $times $input $input_middle $input_edge $from $to]
    if {$input_time eq ""} {
        return [dict create status broken reason "input never crosses [format %.3f $input_middle] V"]
    }
    set result [dict create status ok]
    foreach {name share} [list middle [dict get $thresholds delay] \
            lower [dict get $thresholds slew_lower] upper [dict get $thresholds slew_upper]] {
        set level [expr {$output_low + 0.01 * $share * $swing}]
        set time [crossing $times $output $level $direction $from $to]
        if {$time eq ""} {
            return [dict create status broken reason "output never crosses [format %.3f $level] V"]
        }
        dict set result $name $time
    }
    dict set result delay [expr {[dict get $result middle] - $input_time}]
    dict set result slew [expr {abs([dict get $result upper] - [dict get $result lower])}]

    # Integrate the supply and input charges
    set charges [dict create]
    dict for {column volts} $supplies {
        set current [dict get $wave [string tolower $column]]
        dict set charges $column [expr {-[integral $times $current $from $to]}]
    }
    dict set result charges $charges
    set input_current [dict get $wave [string tolower $input_source]]
    dict set result input_charge [expr {-[integral $times $input_current $from $to]}]
    dict set result output_step [expr {$end - $begin}]
    dict set result duration [expr {$to - $from}]
    return $result
}

# Decide what follows a measured run
proc char::next_step {status attempt limit} {
    switch -- $status {
        ok {
            return done
        }
        short {
            if {$attempt >= $limit} {
                return fail
            }
            return rerun
        }
        default {
            return fail
        }
    }
}

# Return the greatest of a list of numbers
proc char::greatest {values} {
    if {[llength $values] == 0} {
        error "no values to pick the greatest from"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {$value > $result} {
            set result $value
        }
    }
    return $result
}

# Take the greatest entry, point by point, of tables of equal shape
proc char::table_greatest {tables} {
    if {[llength $tables] == 0} {
        error "no tables to merge"
    }
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        if {[llength $table] != [llength $result]} {
            error "tables differ in shape"
        }
        set merged {}
        foreach row $result other $table {
            if {[llength $row] != [llength $other]} {
                error "tables differ in shape"
            }
            set line {}
            foreach a $row b $other {
                lappend line [expr {max($a, $b)}]
            }
            lappend merged $line
        }
        set result $merged
    }
    return $result
}
