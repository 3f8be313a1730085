# ngspice decks

namespace eval char {
    # Input edge start and the first window before any rerun
    variable lead 50e-12
    variable window_base 1e-9
    variable window_per_slew 3.0
    variable window_per_farad 4e4

    # Window grid and first time step
    variable steps_per_ramp 25
    variable shortest_step 0.2e-12
    variable longest_step 2e-12

    # Leave the time step to ngspice's truncation error control. At the
    # default trtol of 7 the control never acts on these fF-sized nets and
    # every step is the longest one. At 1e-2 it places short steps on the
    # edges and steps of up to 1 ns between them. reltol stays at 1e-4,
    # because with the default 1e-3 the ladder's delays moved by up to 2 ps
    # and the runs took no less time.
    variable maximum_step 1e-9
    variable truncation 1e-2
    variable relative 1e-4
}

# Read the port order of a cell from its netlist
proc char::netlist_ports {path name} {
    set text [read_text $path netlist]
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> found rest] && $found eq $name} {
            set ports {}
            foreach word $rest {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            return $ports
        }
    }
    error "netlist $path holds no subcircuit $name"
}

# Report whether a netlist holds any device other than wiring capacitance
proc char::has_devices {path} {
    set text [read_text $path netlist]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*[xmdqr]\S*\s} $line]} {
            return 1
        }
    }
    return 0
}

# Name the voltage source of a pin, as ngspice reports its current
proc char::source {pin} {
    return v_[string tolower $pin]
}

# Check that the netlist ports and the table pins agree
proc char::check_ports {name ports} {
    set known [concat [dict keys [dict get [cell $name] pins]] [dict keys [supplies $name]]]
    foreach port $ports {
        if {$port ni $known} {
            error "netlist of $name has port '$port', which the cell table lacks"
        }
    }
    foreach pin $known {
        if {$pin ni $ports} {
            error "cell table names pin '$pin' of $name, which its netlist lacks"
        }
    }
}

# Write the lines that every deck shares
proc char::deck_head {title name corner netlist} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set row [dict get [cell $name] row]
    set process [param $row $corner process]
    set lines [list "* $title"]
    foreach file {cornerMOSlv.lib cornerMOShv.lib} {
        set path [file join $models $file]
        if {![file exists $path]} {
            error "missing model file $path"
        }
        lappend lines ".lib \"$path\" mos_$process"
    }
    lappend lines ".include \"[file normalize $netlist]\""
    lappend lines ".temp [param $row $corner temp]"
    lappend lines ""

    # Supplies
    dict for {pin entry} [supplies $name] {
        set volts [param $row $corner [dict get $entry param]]
        lappend lines "[source $pin] $pin 0 dc $volts"
    }
    return $lines
}

# Write the device instance
proc char::instance {name netlist} {
    set ports [netlist_ports $netlist $name]
    check_ports $name $ports
    return "xdut [join $ports] $name"
}

# Write the control block around the analyses and their writes
proc char::control {body} {
    return [list ".control" "set num_threads=1" "set rndseed=1" \
        "set wr_singlescale" "set wr_vecnames" {*}$body ".endc" ".end"]
}

# Build an arc deck: the input's rise, its fall or both at one grid point
#
# Each edge is a transient of its own from the operating point at the
# input's old level, the fall after an alter of the input source. An edge
# that follows the other one closely meets inner nodes that are still
# moving: those of plest_lsup24_1 creep for microseconds, and its fall then
# reads up to 15% fast.
proc char::arc_deck {name arc side slew load corner netlist window {input_edges {rise fall}}} {
    variable lead
    variable steps_per_ramp
    variable shortest_step
    variable longest_step
    variable maximum_step
    variable truncation
    variable relative
    variable thresholds
    variable loads
    set input [dict get $arc input]
    set output [dict get $arc output]
    set sense [dict get $arc sense]
    lassign [pin_levels $name $input $corner] input_low input_high
    lassign [pin_levels $name $output $corner] output_low output_high
    if {[llength $input_edges] == 0 || [llength [lsearch -all -not -regexp $input_edges {^(rise|fall)$}]] > 0} {
        error "input edges must be rise or fall, not '$input_edges'"
    }

    # Place the straight ramp, whose 20 to 80 percent time is the slew
    set share [expr {0.01 * ([dict get $thresholds slew_upper] - [dict get $thresholds slew_lower])}]
    set ramp [expr {$slew / $share}]
    set step [expr {min(max($ramp / $steps_per_ramp, $shortest_step), $longest_step)}]

    # Round the window up to whole grid steps. With a window of a whole and
    # a half steps of a fixed step, ngspice 45 ended some runs at the stop
    # time with "Timestep too small" (a step of 2.5e-24 s).
    set window [expr {ceil($window / $step - 1e-9) * $step}]
    set stop [expr {$lead + $ramp + $window}]

    set title "$name [dict get $arc input] to $output, slew [format %.4g $slew] s, load [format %.4g $load] F, $corner"
    set lines [deck_head $title $name $corner $netlist]

    # Inputs
    set points [dict create \
        rise [list 0 $input_low $lead $input_low [expr {$lead + $ramp}] $input_high] \
        fall [list 0 $input_high $lead $input_high [expr {$lead + $ramp}] $input_low]]
    lappend lines "[source $input] $input 0 pwl([join [lmap value [dict get $points [lindex $input_edges 0]] {format %.6g $value}]])"
    dict for {pin value} $side {
        lassign [pin_levels $name $pin $corner] low high
        lappend lines "[source $pin] $pin 0 dc [expr {$value ? $high : $low}]"
    }

    # Loads: the measured output gets the grid load, others the least
    foreach pin [pins_of $name output] {
        set farads [expr {$pin eq $output ? $load : [lindex $loads 0] * 1e-12}]
        lappend lines [format "c_%s %s 0 %.6g" [string tolower $pin] $pin $farads]
    }
    lappend lines [instance $name $netlist] ""

    # Step control
    lappend lines [format ".option reltol=%g trtol=%g" $relative $truncation] ""

    # Simulate each edge and save its waveforms
    set currents {}
    dict for {pin entry} [supplies $name] {
        if {[string match *power [dict get $entry type]]} {
            lappend currents "i([source $pin])"
        }
    }
    set columns [concat [list "v($input)" "v($output)"] $currents [list "i([source $input])"]]
    set analysis [format "tran %.10g %.10g 0 %.6g" $step $stop $maximum_step]
    set body {}
    foreach input_edge $input_edges {
        if {[llength $body] > 0} {
            lappend body "alter @[source $input]\[pwl\] = \[ [join [lmap value [dict get $points $input_edge] {format %.6g $value}]] \]"
        }
        lappend body $analysis "wrdata wave_$input_edge.txt [join $columns]"
    }
    lappend lines {*}[control $body]

    # Describe each edge for the measurement
    set row [dict get [cell $name] row]
    set supply_volts [dict create]
    dict for {pin entry} [supplies $name] {
        if {[string match *power [dict get $entry type]]} {
            dict set supply_volts "i([source $pin])" [param $row $corner [dict get $entry param]]
        }
    }
    set inverting [expr {$sense eq "negative_unate"}]
    set edges {}
    foreach input_edge $input_edges {
        set direction [expr {($input_edge eq "rise") != $inverting ? "rise" : "fall"}]
        lappend edges [dict create waveform wave_$input_edge.txt stop $stop from $lead to $stop \
            input_edge $input_edge input_column "v($input)" input_low $input_low input_high $input_high \
            input_source "i([source $input])" \
            output_column "v($output)" output_low $output_low output_high $output_high \
            direction $direction supplies $supply_volts]
    }
    return [dict create deck [join $lines \n]\n columns $columns stop $stop edges $edges]
}

# Build a leakage deck: inputs held in one state
proc char::leak_deck {name state corner netlist} {
    set title "$name leakage [expr {[dict size $state] ? [when $state] : {}}], $corner"
    set lines [deck_head $title $name $corner $netlist]
    dict for {pin value} $state {
        lassign [pin_levels $name $pin $corner] low high
        lappend lines "[source $pin] $pin 0 dc [expr {$value ? $high : $low}]"
    }
    lappend lines [instance $name $netlist] ""
    set columns {}
    dict for {pin entry} [supplies $name] {
        lappend columns "i([source $pin])"
    }
    foreach pin [pins_of $name output] {
        lappend columns "v($pin)"
    }
    lappend lines {*}[control [list "tran 1e-12 1e-11" "wrdata wave.txt [join $columns]"]]
    return [dict create deck [join $lines \n]\n columns $columns waveform wave.txt stop 1e-11]
}

# Measure a leakage run: the supply currents and the output levels
proc char::measure_leak {wave name state corner} {
    variable start_share
    set row [dict get [cell $name] row]
    set result [dict create status ok]
    dict for {pin entry} [supplies $name] {
        set current [lindex [dict get $wave "i([source $pin])"] end]
        set volts [param $row $corner [dict get $entry param]]
        dict set result power $pin [expr {-$current * $volts}]
        dict set result current $pin [expr {-$current}]
    }
    foreach pin [pins_of $name output] {
        set function [dict get [cell $name] pins $pin function]
        set expected [evaluate $function $state]
        lassign [pin_levels $name $pin $corner] low high
        set target [expr {$expected ? $high : $low}]
        set level [lindex [dict get $wave [string tolower "v($pin)"]] end]
        if {abs($level - $target) > $start_share * ($high - $low)} {
            return [dict create status broken reason "output $pin sits at [format %.3f $level] V in state '[when $state]', not at [format %.3f $target] V"]
        }
    }
    return $result
}
