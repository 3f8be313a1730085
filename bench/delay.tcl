# Delay and leakage bench

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval delay {
    namespace import ::bench::*

    # Input level and supplies of each cell, by the corner's variables. Each
    # supply sits at a share of its variable, and cells not listed run on the
    # core supply. A signed supply may deliver or sink current, as VBIAS does
    # between the ladder's halves. A window is the time that a cell settles
    # after each input edge before its load's share, long enough for every
    # inner node of the cell to move less than 1 mV in the last nanosecond
    # at every corner and stress case. Inner nodes of plest_lsup24_1 and
    # plest_isolo_1 that only subthreshold current moves keep creeping more
    # slowly after that, those of plest_lsup24_1 for microseconds, so its
    # fall here is faster than from rest. The complementary input of
    # plest_lsup33_1 rises through its pass device for over 10 ns.
    # A cell with several inputs lists each with the level (low or high) that
    # lets the others control the output, and is held there while another
    # input switches. A supply marked through only passes through the cell,
    # so it must carry no current beyond the simulator's floor. A supply
    # marked gate drives gates only, so it carries the gate current of the
    # models, which may read exactly zero, in either direction.
    variable cells {
        plest_lsdn12_1 {input SIGNOFF_VDDH supplies {VDD {variable SIGNOFF_VDD share 1}}}
        plest_lsup24_1 {input SIGNOFF_VDD window 60e-9 supplies {
            VDD {variable SIGNOFF_VDD24 share 1}
            VBIAS {variable SIGNOFF_VDD24 share 0.5 signed 1}}}
        plest_isolo_1 {input SIGNOFF_VDDH window 50e-9 inputs {A high ISO low} supplies {
            VDD {variable SIGNOFF_VDDH share 1}
            VDDL {variable SIGNOFF_VDD share 1 through 1}}}
        plest_lsup33_1 {input SIGNOFF_VDD window 20e-9 supplies {
            VDD {variable SIGNOFF_VDDH share 1}
            VDDL {variable SIGNOFF_VDD share 1 gate 1}}}
    }
    variable core {input SIGNOFF_VDD supplies {VDD {variable SIGNOFF_VDD share 1}}}

    variable slew 50e-12
    variable load 10e-15
    variable lead 100e-12
    variable window 3e-9
    variable window_per_farad 4e4
    variable rail_share 0.1

    # Step control as in the stress bench, with a tighter trtol because the
    # ladder's slowest edges need it for 0.5 ps. A divisor above one divides
    # the maximum step by it and trtol by its cube, for the step study.
    variable longest_step 1e-9
    variable truncation 1e-4
    variable relative 1e-4
    variable divisor 1

    # The output must move less than the tolerance over the last span before
    # the second input edge and before the stop time.
    variable settle_span 1e-9
    variable settle_tolerance 1e-3
    variable end_margin 1e-12

    # A supply that nothing in the cell uses reads exactly 0 in ngspice. The
    # floor lies decades below the off current of any one device, even at -40 C.
    variable through_floor_pa 1e-6
    variable seed 1

    variable edge_figures {input_rise input_fall output_rise output_fall
        output_before output_quiet_first output_between output_quiet_second output_after}
}

proc delay::fail {message} {
    puts stderr "delay: $message"
    exit 1
}

# Read the optional slew, load, switching input and netlist from the command line.
proc delay::options {arguments} {
    variable slew
    variable load
    set result [dict create slew $slew load $load input A netlist "" divisor 1]
    if {[llength $arguments] % 2} {
        error "usage: delay.tcl ?-slew_ps PS? ?-load_ff FF? ?-input PIN? ?-netlist PATH? ?-step_divisor N?"
    }
    foreach {option value} $arguments {
        switch -- $option {
            -slew_ps { set key slew; set scale 1e-12 }
            -load_ff { set key load; set scale 1e-15 }
            -input - -netlist {
                if {[string trim $value] eq ""} { error "$option needs a value" }
                dict set result [string range $option 1 end] $value
                continue
            }
            -step_divisor {
                if {![string is integer -strict $value] || $value < 1} {
                    error "$option needs a whole number of at least 1, not '$value'"
                }
                dict set result divisor $value
                continue
            }
            default { error "unknown option $option" }
        }
        if {![regexp $bench::number $value] || $value <= 0} {
            error "$option needs a positive number, not '$value'"
        }
        dict set result $key [expr {$value * $scale}]
    }
    return $result
}

# Name the one subcircuit of the netlist that no other one instantiates.
proc delay::top {text} {
    regsub -all {\n\+} $text { } joined
    set defined {}
    set used {}
    foreach line [split $joined \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            lappend defined [lindex $words 1]
        } elseif {[string match -nocase x* [lindex $words 0]]} {
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} break
                set called $word
            }
            lappend used [string tolower $called]
        }
    }
    set tops {}
    foreach name $defined {
        if {[string tolower $name] ni $used} { lappend tops $name }
    }
    if {[llength $tops] != 1} {
        error "the netlist holds [llength $tops] top-level subcircuits ([join $tops {, }]), expected one"
    }
    return [lindex $tops 0]
}

# Return the input level and supplies of a cell.
proc delay::setup {cell} {
    variable cells
    variable core
    if {[dict exists $cells $cell]} {
        return [dict get $cells $cell]
    }
    return $core
}

# Return the inputs of a cell that stay put while PIN switches, each with
# the level that it is held at.
proc delay::held {setup cell pin} {
    set inputs [expr {[dict exists $setup inputs] ? [dict get $setup inputs] : {A high}}]
    set pin [string toupper $pin]
    if {![dict exists $inputs $pin]} {
        error "cell $cell has no input $pin, its inputs are [join [dict keys $inputs] {, }]"
    }
    set result [dict remove $inputs $pin]
    dict for {port level} $result {
        if {$level ni {low high}} { error "input $port of cell $cell is held at '$level', expected low or high" }
    }
    return $result
}

# Return the voltage of each supply of a setup at the corner.
proc delay::levels {setup} {
    set result {}
    dict for {port supply} [dict get $setup supplies] {
        dict set result $port [expr {[voltage [dict get $supply variable]] * [dict get $supply share]}]
    }
    return $result
}

# Name the node and the source of a supply port.
proc delay::node {port} {
    return supply_[string tolower $port]
}

# Name the node of an input that is held.
proc delay::held_node {port} {
    return held_[string tolower $port]
}

# Map each port onto a bench node, INPUT onto the switching one and each
# port of HELD onto a node of its own.
proc delay::connect {ports supplies {input A} {held {}}} {
    set nodes {}
    foreach port $ports {
        set name [string toupper $port]
        if {$name in $supplies} {
            lappend nodes [node $name]
        } elseif {$name eq $input} {
            lappend nodes input
        } elseif {[dict exists $held $name]} {
            lappend nodes [held_node $name]
        } else {
            switch -- $name {
                X - Y { lappend nodes output }
                VSS { lappend nodes 0 }
                default { error "unexpected port $port" }
            }
        }
    }

    # the cell table's inputs must all be ports of the netlist
    foreach name [concat [expr {$input eq "A" ? {} : $input}] [dict keys $held]] {
        if {[lsearch -exact -nocase $ports $name] < 0} {
            error "the cell table names input $name, which the netlist does not have"
        }
    }
    set held_nodes [lmap name [dict keys $held] {held_node $name}]
    foreach needed [concat input output [lmap supply $supplies {node $supply}] $held_nodes 0] {
        set count [llength [lsearch -all -exact $nodes $needed]]
        if {$count == 0} { error "port for node $needed is missing" }
        if {$count > 1} { error "$count ports map onto node $needed" }
    }
    return $nodes
}

# Return a copy of a netlist with each MOS line of a schematic (CDL) made a
# subcircuit call, because the kit's devices are subcircuits in ngspice, or
# "" when the netlist has none.
proc delay::instances {text} {
    set lines [split $text \n]
    set changed 0
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        if {![string match -nocase m* $line]} continue

        # the model may sit on a continuation line
        set joined $line
        for {set next [expr {$index + 1}]} {$next < $count && [string index [lindex $lines $next] 0] eq "+"} {incr next} {
            append joined " [string range [lindex $lines $next] 1 end]"
        }
        set words [regexp -all -inline {\S+} $joined]
        if {[regexp -nocase {^sg13_(lv|hv)_(nmos|pmos)$} [lindex $words 5]]} {
            lset lines $index X$line
            set changed 1
        }
    }
    return [expr {$changed ? [join $lines \n] : ""}]
}

# Place the two input edges and the simulation steps.
proc delay::timing {slew load {base ""}} {
    variable lead
    variable window
    variable window_per_farad
    variable longest_step
    if {$base eq ""} { set base $window }

    # stretch the 20% to 80% slew to the whole ramp
    set ramp [expr {$slew / 0.6}]
    set settle [expr {$base + $window_per_farad * $load}]
    set rise $lead
    set fall [expr {$rise + $ramp + $settle}]
    return [dict create ramp $ramp rise $rise fall $fall \
        stop [expr {$fall + $ramp + $settle}] step $longest_step]
}

# Name the figures that the deck echoes for a list of supplies.
proc delay::names {supplies} {
    variable edge_figures
    set result $edge_figures
    foreach supply $supplies {
        set name [string tolower $supply]
        lappend result charge_${name}_first charge_${name}_second supply_${name}_low supply_${name}_high
    }
    return $result
}

# Return the settling time of a cell's setup before its load's share.
proc delay::settling {setup} {
    variable window
    return [expr {[dict exists $setup window] ? [dict get $setup window] : $window}]
}

# Write a deck's title, includes, cell and fixed sources.
proc delay::head {title cell header netlist nodes levels held} {
    set lines [list \
        "* $title $cell" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "XDUT $nodes $cell"]
    dict for {port volts} $levels {
        lappend lines "V[string toupper [node $port]] [node $port] 0 $volts"
    }
    dict for {port volts} $held {
        lappend lines "V[string toupper [held_node $port]] [held_node $port] 0 $volts"
    }
    return $lines
}

proc delay::deck {cell header netlist nodes levels vin slew load seed {held {}}} {
    variable truncation
    variable relative
    variable divisor
    variable settle_span
    variable end_margin
    set timing [timing $slew $load [settling [setup $cell]]]
    dict with timing {}
    set vout [dict get $levels VDD]
    set lines [head "delay bench" $cell $header $netlist $nodes $levels $held]
    lappend lines \
        [format "VINPUT input 0 dc 0 pwl(0 0 %.6g 0 %.6g %g %.6g %g %.6g 0)" \
            $rise [expr {$rise + $ramp}] $vin $fall $vin [expr {$fall + $ramp}]] \
        [format "CLOAD output 0 %.6g" $load] \
        [format ".option reltol=%g trtol=%.6g" $relative [expr {$truncation / $divisor ** 3}]] \
        ".control" \
        "set num_threads=1" \
        "set rndseed=$seed" \
        [format "tran %.6g %.6g 0 %.6g" [expr {$step / $divisor}] $stop [expr {$step / $divisor}]] \
        "meas tran input_rise when v(input)=[expr {$vin / 2.0}] rise=1" \
        "meas tran input_fall when v(input)=[expr {$vin / 2.0}] fall=1" \
        "meas tran output_rise when v(output)=[expr {$vout / 2.0}] rise=1" \
        "meas tran output_fall when v(output)=[expr {$vout / 2.0}] fall=1" \
        [format "meas tran output_before find v(output) at=%.6g" [expr {$rise / 2.0}]] \
        [format "meas tran output_quiet_first find v(output) at=%.6g" [expr {$fall - $settle_span}]] \
        [format "meas tran output_between find v(output) at=%.6g" $fall] \
        [format "meas tran output_quiet_second find v(output) at=%.6g" [expr {$stop - $end_margin - $settle_span}]] \
        [format "meas tran output_after find v(output) at=%.6g" [expr {$stop - $end_margin}]]

    # Integrate each supply over the two windows, each from an input edge to the next
    set figures $delay::edge_figures
    foreach port [dict keys $levels] {
        set name [string tolower $port]
        set source V[string toupper [node $port]]
        lappend lines \
            [format "meas tran charge_%s_first integ i(%s) from=%.6g to=%.6g" $name $source $rise $fall] \
            [format "meas tran charge_%s_second integ i(%s) from=%.6g to=%.6g" $name $source $fall $stop]
        lappend figures charge_${name}_first charge_${name}_second
    }

    # Echo the transient's figures before the leakage sweep, which starts a
    # new plot where its measurements are out of reach.
    foreach name $figures {
        lappend lines "echo delay_figure $name = \$&$name"
    }
    lappend lines "dc VINPUT 0 $vin $vin"
    set figures {}
    foreach port [dict keys $levels] {
        set name [string tolower $port]
        set source V[string toupper [node $port]]
        lappend lines "meas dc supply_${name}_low find i($source) at=0" \
            "meas dc supply_${name}_high find i($source) at=$vin"
        lappend figures supply_${name}_low supply_${name}_high
    }
    foreach name $figures {
        lappend lines "echo delay_figure $name = \$&$name"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc delay::parse {log supplies} {
    return [bench::parse $log delay_figure [names $supplies]]
}

# Return the entry of greater magnitude, keeping its sign, in either order.
proc delay::worst {first second} {
    return [expr {abs($second) > abs($first) ? $second : $first}]
}

# Check the edges and reduce the measurements to the printed figures.
proc delay::figures {found setup levels slew load} {
    variable rail_share
    variable through_floor_pa
    variable settle_span
    variable settle_tolerance
    set timing [timing $slew $load [settling $setup]]
    set vdd [dict get $levels VDD]
    dict with found {}

    # find the sense from the level before the first edge
    set first [dict get $timing rise]
    set second [dict get $timing fall]
    set stop [dict get $timing stop]
    set low [expr {$rail_share * $vdd}]
    set high [expr {$vdd - $low}]
    if {$output_before <= $low} {
        set start 0.0
        set other $vdd
        set edges [list rise $input_rise $first $second fall $input_fall $second $stop]
        set windows {rise first fall second}
    } elseif {$output_before >= $high} {
        set start $vdd
        set other 0.0
        set edges [list rise $input_fall $second $stop fall $input_rise $first $second]
        set windows {rise second fall first}
    } else {
        error "output starts at $output_before V, more than [expr {round(100 * $rail_share)}]% of VDD from either rail"
    }

    # check that each edge settles before the next one
    foreach {level edge target} [list $output_between first $other $output_after second $start] {
        if {abs($level - $target) > $low} {
            error "output sits at $level V after the $edge input edge, not within [format %.3g $low] V of $target V"
        }
    }
    foreach {before level place} [list $output_quiet_first $output_between "second input edge" \
            $output_quiet_second $output_after "stop time"] {
        if {abs($level - $before) > $settle_tolerance} {
            error [format "output moved %.2f mV in the %.3g ns before the %s, more than %.2f mV, so the cell has not settled" \
                [expr {abs($level - $before) * 1e3}] [expr {$settle_span * 1e9}] $place [expr {$settle_tolerance * 1e3}]]
        }
    }
    set delays {}
    foreach {name input from to} $edges {
        set output [set output_$name]
        if {$output <= $from || $output >= $to} {
            error [format "output %s edge at %.5g s lies outside its window from %.5g to %.5g s" $name $output $from $to]
        }
        dict set delays $name [expr {($output - $input) * 1e12}]
    }

    # reduce to picoseconds
    set rise [dict get $delays rise]
    set fall [dict get $delays fall]
    set result [list rise_ps $rise fall_ps $fall delay_ps [expr {max($rise, $fall)}] \
        distortion_ps [expr {$rise - $fall}] distortion_abs_ps [expr {abs($rise - $fall)}]]

    # reduce each supply's currents to picoamperes and femtojoules
    set durations [dict create first [expr {$second - $first}] second [expr {$stop - $second}]]
    set after [dict create first high second low]
    dict for {port supply} [dict get $setup supplies] {
        set name [string tolower $port]
        set signed [expr {[dict exists $supply signed] && [dict get $supply signed]}]
        set through [expr {[dict exists $supply through] && [dict get $supply through]}]
        set gate [expr {[dict exists $supply gate] && [dict get $supply gate]}]
        set leakages {}
        foreach state {low high} {
            set leakage [expr {0.0 - [set supply_${name}_$state] * 1e12}]
            if {$through} {
                if {abs($leakage) > $through_floor_pa} {
                    error "$port passes through the cell but carries [format %.3g $leakage] pA with the input $state"
                }
            } elseif {!$gate && ($leakage == 0 || (!$signed && $leakage < 0))} {
                error "$port supplies no current with the input $state: [format %.3g $leakage] pA"
            }
            dict set leakages $state $leakage
            lappend result leakage_${name}_${state}_pa $leakage
        }
        set largest [worst [dict get $leakages low] [dict get $leakages high]]
        lappend result leakage_${name}_worst_pa $largest leakage_${name}_magnitude_pa [expr {abs($largest)}]

        # take the supply's leakage over each window off its energy
        set volts [dict get $levels $port]
        foreach {edge window} $windows {
            set charge [expr {0.0 - [set charge_${name}_$window]}]
            set leakage [expr {[dict get $leakages [dict get $after $window]] * 1e-12}]
            lappend result energy_${name}_${edge}_fj [expr {$volts * ($charge - $leakage * [dict get $durations $window]) * 1e15}]
        }
    }
    return $result
}

proc delay::main {arguments} {
    variable seed
    global env

    # read the corner
    set options [options $arguments]
    set folder [setting SIGNOFF_DIR]
    set header [file normalize [setting SIGNOFF_HEADER]]
    set netlist [netlist [dict get $options netlist]]
    set seed [seed $seed]
    set text [read_text $netlist]
    set cell [top $text]
    set setup [setup $cell]
    set input [string toupper [dict get $options input]]
    set held [held $setup $cell $input]
    set levels [levels $setup]
    set vin [voltage [dict get $setup input]]
    set slew [dict get $options slew]
    set load [dict get $options load]
    variable divisor
    set divisor [dict get $options divisor]
    set supplies {}
    dict for {port volts} $levels { lappend supplies "$port [format %.4g $volts] V" }
    set held_levels {}
    set held_text {}
    dict for {port level} $held {
        dict set held_levels $port [expr {$level eq "high" ? $vin : 0}]
        lappend held_text "$port held at [dict get $held_levels $port] V"
    }
    set drive [expr {[dict size $held] ? "input $input to $vin V, [join $held_text {, }]" : "input to $vin V"}]
    puts [format "delay: %s at corner %s, %s, %s, %.4g ps slew, %.4g fF load" $cell \
        [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : {?}}] \
        [join $supplies {, }] $drive [expr {$slew * 1e12}] [expr {$load * 1e15}]]

    # write the deck, with a schematic's devices made subcircuit calls
    set nodes [connect [ports $text $cell] [dict keys $levels] $input $held]
    file mkdir $folder
    set copy [instances $text]
    if {$copy ne ""} {
        set netlist [file join [file normalize $folder] delay_cell.spice]
        write_text $netlist $copy
    }
    write_text [file join $folder delay.sp] [deck $cell $header $netlist $nodes $levels $vin $slew $load $seed $held_levels]

    # simulate and print the figures
    set log [simulate $folder delay.sp]
    foreach {name value} [figures [parse $log [dict keys $levels]] $setup $levels $slew $load] {
        puts "$name = [format [expr {[string match *_pa $name] || [string match *_fj $name] ? {%.4g} : {%.2f}}] $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {delay::main $argv} message]} {
        delay::fail $message
    }
}
