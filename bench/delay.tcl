# Delay and leakage bench

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval delay {
    namespace import ::bench::*

    # Cells whose input swings to a periphery supply, by the corner variable
    variable inputs {plest_lsdn12_1 SIGNOFF_VDDH}

    variable slew 50e-12
    variable load 10e-15
    variable lead 100e-12
    variable window 3e-9
    variable window_per_farad 4e4
    variable longest_step 1e-12
    variable rail_share 0.1
    variable seed 1

    variable edge_figures {input_rise input_fall output_rise output_fall
        output_before output_between output_after}
    variable leakage_figures {supply_low supply_high}
}

proc delay::fail {message} {
    puts stderr "delay: $message"
    exit 1
}

# Read the optional slew and load from the command line.
proc delay::options {arguments} {
    variable slew
    variable load
    set result [dict create slew $slew load $load]
    if {[llength $arguments] % 2} { error "usage: delay.tcl ?-slew_ps PS? ?-load_ff FF?" }
    foreach {option value} $arguments {
        switch -- $option {
            -slew_ps { set key slew; set scale 1e-12 }
            -load_ff { set key load; set scale 1e-15 }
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

# Map each port onto a bench node.
proc delay::connect {ports} {
    set nodes {}
    foreach port $ports {
        switch -- [string toupper $port] {
            A { lappend nodes input }
            X - Y { lappend nodes output }
            VDD { lappend nodes supply }
            VSS { lappend nodes 0 }
            default { error "unexpected port $port" }
        }
    }
    foreach needed {input output supply 0} {
        set count [llength [lsearch -all -exact $nodes $needed]]
        if {$count == 0} { error "port for node $needed is missing" }
        if {$count > 1} { error "$count ports map onto node $needed" }
    }
    return $nodes
}

# Place the two input edges and the simulation steps.
proc delay::timing {slew load} {
    variable lead
    variable window
    variable window_per_farad
    variable longest_step

    # stretch the 20% to 80% slew to the whole ramp
    set ramp [expr {$slew / 0.6}]
    set settle [expr {$window + $window_per_farad * $load}]
    set rise $lead
    set fall [expr {$rise + $ramp + $settle}]
    return [dict create ramp $ramp rise $rise fall $fall \
        stop [expr {$fall + $ramp + $settle}] \
        step [expr {min($longest_step, $ramp / 50.0)}]]
}

proc delay::deck {cell header netlist nodes vdd vin slew load seed} {
    set timing [timing $slew $load]
    dict with timing {}
    set lines [list \
        "* delay bench $cell" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "XDUT $nodes $cell" \
        "VSUPPLY supply 0 $vdd" \
        [format "VINPUT input 0 dc 0 pwl(0 0 %.6g 0 %.6g %g %.6g %g %.6g 0)" \
            $rise [expr {$rise + $ramp}] $vin $fall $vin [expr {$fall + $ramp}]] \
        [format "CLOAD output 0 %.6g" $load] \
        ".control" \
        "set num_threads=1" \
        "set rndseed=$seed" \
        [format "tran %.6g %.6g 0 %.6g" $step $stop $step] \
        "meas tran input_rise when v(input)=[expr {$vin / 2.0}] rise=1" \
        "meas tran input_fall when v(input)=[expr {$vin / 2.0}] fall=1" \
        "meas tran output_rise when v(output)=[expr {$vdd / 2.0}] rise=1" \
        "meas tran output_fall when v(output)=[expr {$vdd / 2.0}] fall=1" \
        [format "meas tran output_before find v(output) at=%.6g" [expr {$rise / 2.0}]] \
        [format "meas tran output_between find v(output) at=%.6g" $fall] \
        [format "meas tran output_after find v(output) at=%.6g" $stop]]

    # Echo the edges before the leakage sweep, which starts a new plot
    # where the transient's measurements are out of reach.
    foreach name $delay::edge_figures {
        lappend lines "echo delay_figure $name = \$&$name"
    }
    lappend lines \
        "dc VINPUT 0 $vin $vin" \
        "meas dc supply_low find i(VSUPPLY) at=0" \
        "meas dc supply_high find i(VSUPPLY) at=$vin"
    foreach name $delay::leakage_figures {
        lappend lines "echo delay_figure $name = \$&$name"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc delay::parse {log} {
    variable edge_figures
    variable leakage_figures
    return [bench::parse $log delay_figure [concat $edge_figures $leakage_figures]]
}

# Check the edges and reduce the measurements to the printed figures.
proc delay::figures {found vdd slew load} {
    variable rail_share
    set timing [timing $slew $load]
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
    } elseif {$output_before >= $high} {
        set start $vdd
        set other 0.0
        set edges [list rise $input_fall $second $stop fall $input_rise $first $second]
    } else {
        error "output starts at $output_before V, more than [expr {round(100 * $rail_share)}]% of VDD from either rail"
    }

    # check that each edge settles before the next one
    foreach {level edge target} [list $output_between first $other $output_after second $start] {
        if {abs($level - $target) > $low} {
            error "output sits at $level V after the $edge input edge, not within [format %.3g $low] V of $target V"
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

    # reduce to picoseconds and picoamperes
    set rise [dict get $delays rise]
    set fall [dict get $delays fall]
    set result [list rise_ps $rise fall_ps $fall delay_ps [expr {max($rise, $fall)}] \
        distortion_ps [expr {$rise - $fall}] distortion_abs_ps [expr {abs($rise - $fall)}]]
    foreach {state current} [list low $supply_low high $supply_high] {
        set leakage [expr {0.0 - $current * 1e12}]
        if {$leakage <= 0} {
            error "VDD supplies no current with the input $state: [format %.3g $leakage] pA"
        }
        lappend result leakage_vdd_${state}_pa $leakage
    }
    lappend result leakage_vdd_worst_pa [expr {max([lindex $result end-2], [lindex $result end])}]
    return $result
}

proc delay::main {arguments} {
    variable inputs
    variable seed
    global env

    # read the corner
    set options [options $arguments]
    set folder [setting SIGNOFF_DIR]
    set header [file normalize [setting SIGNOFF_HEADER]]
    set netlist [file normalize [setting SIGNOFF_NETLIST]]
    set vdd [voltage SIGNOFF_VDD]
    if {[info exists env(SIGNOFF_SEED)] && [string trim $env(SIGNOFF_SEED)] ne ""} {
        set seed [string trim $env(SIGNOFF_SEED)]
        if {![string is integer -strict $seed]} { error "SIGNOFF_SEED is not an integer: $seed" }
    }
    set text [read_text $netlist]
    set cell [top $text]
    set level [expr {[dict exists $inputs $cell] ? [dict get $inputs $cell] : "SIGNOFF_VDD"}]
    set vin [voltage $level]
    set slew [dict get $options slew]
    set load [dict get $options load]
    puts [format "delay: %s at corner %s, VDD %s V, input to %s V, %.4g ps slew, %.4g fF load" $cell \
        [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : {?}}] \
        $vdd $vin [expr {$slew * 1e12}] [expr {$load * 1e15}]]

    # write the deck
    set nodes [connect [ports $text $cell]]
    file mkdir $folder
    set handle [open [file join $folder delay.sp] w]
    puts -nonewline $handle [deck $cell $header $netlist $nodes $vdd $vin $slew $load $seed]
    close $handle

    # simulate and print the figures
    set log [simulate $folder delay.sp]
    foreach {name value} [figures [parse $log] $vdd $slew $load] {
        puts "$name = [format [expr {[string match *_pa $name] ? {%.4g} : {%.2f}}] $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {delay::main $argv} message]} {
        delay::fail $message
    }
}
