# VBIAS clamp bench of the ladder row-end cell

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval clamp_ladder {
    namespace import ::bench::*
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell plest_tapladder_1

    # Leakage imbalance that the clamp must hold, in A, by process and
    # temperature: 20 nA at tt 25 C and at 125 C, and elsewhere 20 nA scaled
    # down by the off current of a minimum sg13_lv device, which the figures
    # off_n_pa and off_p_pa give, rounded up
    variable imbalance {
        tt {-40 1e-9 25 20e-9 125 20e-9}
        ss {-40 0.2e-9 25 2e-9 125 20e-9}
    }

    # Ladder cells and track beyond the tap, on the side that the imbalance
    # pushes VBIAS to
    variable load_capacitance 20e-15

    # VBIAS limit from either rail, where the holding current is measured
    variable edge 1.65

    # VDD ramps, and the late bias source: off for 1 us after VDD is up,
    # then its output conductance ramps up over another 1 us
    variable ramps {1us 1e-6 100us 100e-6}
    variable delay 1e-6
    variable source_conductance 1e-3
    variable float_time 20e-6
    variable late_time 5e-6
    variable points_per_ramp 200
    variable longest_step 50e-9

    variable defaults {-process {tt ss} -temp {-40 25 125} -vdd {2.16 2.40 2.64} -jobs 3}

    # filled by the worker pool
    variable running 0
    variable failures {}
}

proc clamp_ladder::fail {message} {
    puts stderr "clamp_ladder: $message"
    exit 1
}

# Read the command line over the defaults.
proc clamp_ladder::options {arguments} {
    variable root
    variable cell
    variable defaults
    set result [dict merge $defaults [dict create \
        -netlist [file join $root cells $cell $cell.cdl] \
        -work [file join $root build clamp_ladder]]]
    if {[llength $arguments] % 2} { error "options come in pairs: $arguments" }
    foreach {option value} $arguments {
        if {![dict exists $result $option]} { error "unknown option $option" }
        dict set result $option $value
    }
    foreach process [dict get $result -process] {
        if {$process ni {tt ss}} { error "unknown process $process" }
    }
    foreach option {-temp -vdd} {
        foreach value [dict get $result $option] {
            if {![regexp $bench::number $value]} { error "$option needs numbers, not '$value'" }
        }
    }
    set jobs [dict get $result -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} { error "-jobs needs a positive count, not '$jobs'" }
    return $result
}

# Return the imbalance at a process and temperature.
proc clamp_ladder::imbalance {process temp} {
    variable imbalance
    if {![dict exists $imbalance $process]} { error "no imbalance for process $process" }
    dict for {known value} [dict get $imbalance $process] {
        if {abs($temp - $known) < 0.5} { return $value }
    }
    error "no imbalance for $process at $temp C"
}

# Turn the schematic's M lines into calls of the kit's subcircuits.
proc clamp_ladder::simulable {text} {
    regsub -all -line {^([Mm])} $text {X\1} text
    return $text
}

# Read the cell's ports and transistors: {ports {name model kind {d g s b}} ...}
proc clamp_ladder::devices {text cell} {
    regsub -all {\n\+} $text { } joined
    set ports {}
    set devices {}
    set inside 0
    foreach line [split $joined \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string index $first 0] eq "*"} continue
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $cell]
            if {$inside} {
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    lappend ports $word
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] ni {m x}} continue
        set nets {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            lappend nets $word
        }
        set model [string tolower [lindex $nets end]]
        if {[llength $nets] != 5 || ![regexp {^sg13_(lv|hv)_(n|p)mos$} $model -> - type]} {
            error "unexpected device line: $line"
        }
        lappend devices [list [lindex $words 0] $model $type [lrange $nets 0 3]]
    }
    if {![llength $ports]} { error "no .subckt $cell in the netlist" }
    foreach port {VDD VBIAS VSS} {
        if {$port ni $ports} { error "$cell has no port $port" }
    }
    if {![llength $devices]} { error "$cell has no transistor" }
    return [list $ports $devices]
}

# Return kT/q in V at a temperature in C. The imbalance fades over a few of
# these as VBIAS nears the rail that it flows to, as a transistor's leakage
# does, so that it never drives VBIAS past a rail at a low VDD.
proc clamp_ladder::thermal {temp} {
    return [format %.5f [expr {8.617333e-5 * ($temp + 273.15)}]]
}

# Name a net of the instance XDUT as the deck sees it.
proc clamp_ladder::node {net ports} {
    switch -- [string toupper $net] {
        VDD { return vdd }
        VBIAS { return vb }
        VSS { return vss }
    }
    if {$net in $ports} { error "unexpected port $net" }
    return xdut.[string tolower $net]
}

# Return every deck node that a device terminal touches, vdd and vb first.
proc clamp_ladder::probes {ports devices} {
    set nodes {vdd vb vss}
    foreach device $devices {
        foreach net [lindex $device 3] {
            set name [node $net $ports]
            if {$name ni $nodes} { lappend nodes $name }
        }
    }
    return $nodes
}

proc clamp_ladder::instance {name ports vdd vb vss} {
    variable cell
    set nodes {}
    foreach port $ports {
        switch -- [string toupper $port] {
            VDD { lappend nodes $vdd }
            VBIAS { lappend nodes $vb }
            VSS { lappend nodes $vss }
        }
    }
    return "$name $nodes $cell"
}

# Write a transient deck: the ladder supply ramps up while VBIAS is driven
# at half of it, floats with the imbalance, or is driven late.
proc clamp_ladder::tran_deck {case header netlist ports nodes vdd temp ramp mode load} {
    variable cell
    variable load_capacitance
    variable delay
    variable source_conductance
    variable float_time
    variable late_time
    variable points_per_ramp
    variable longest_step
    set lines [list "* clamp_ladder $case $cell" ".include \"$header\"" ".include \"$netlist\"" \
        [instance XDUT $ports vdd vb vss] \
        "VDD vdd 0 pwl(0 0 $ramp $vdd)" "VSS vss 0 0"]
    if {$mode eq "driven"} {
        lappend lines "EBIAS vb 0 vdd 0 0.5"
        set stop [expr {$ramp + $late_time}]
    } else {
        set current [expr {abs($load)}]
        set fade [thermal $temp]
        if {$load >= 0} {
            lappend lines "BLOAD vdd vb I=$current*v(vdd)/$vdd*tanh((v(vdd)-v(vb))/$fade)" \
                "CLOAD vb vdd $load_capacitance"
        } else {
            lappend lines "BLOAD vb vss I=$current*v(vdd)/$vdd*tanh((v(vb)-v(vss))/$fade)" \
                "CLOAD vb vss $load_capacitance"
        }
        if {$mode eq "late"} {
            set start [expr {$ramp + $delay}]
            lappend lines "BSOURCE 0 vb I=$source_conductance*min(max((time-$start)/$delay,0),1)*(v(vdd)/2-v(vb))"
            set stop [expr {$ramp + $late_time}]
        } else {
            set stop [expr {$ramp + $float_time}]
        }
    }
    set longest [expr {min($longest_step, $ramp / $points_per_ramp)}]
    set vectors {}
    foreach name $nodes { lappend vectors "v($name)" }
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "option numdgt=8" \
        "tran [expr {$longest / 10.0}] $stop 0 $longest" \
        "wrdata $case.txt [join $vectors]" ".endc" ".end"
    return [join $lines \n]\n
}

# Write the deck of operating points: VBIAS driven at half of VDD, floating
# with no imbalance and with it either way, and held at each edge
proc clamp_ladder::op_deck {header netlist ports devices vdd temp load} {
    variable cell
    variable edge
    set fade [thermal $temp]
    set lines [list "* clamp_ladder operating points $cell" ".include \"$header\"" ".include \"$netlist\""]
    foreach name {leak free source sink high low} {
        lappend lines [instance X$name $ports vdd_$name vb_$name vss_$name] \
            "VDD_$name vdd_$name 0 $vdd" "VSS_$name vss_$name 0 0"
    }
    lappend lines "VB_leak vb_leak 0 [expr {$vdd / 2.0}]" \
        "BLOAD_source vdd_source vb_source I=$load*tanh((v(vdd_source)-v(vb_source))/$fade)" \
        "BLOAD_sink vb_sink vss_sink I=$load*tanh((v(vb_sink)-v(vss_sink))/$fade)" \
        "VB_high vb_high 0 $edge" "VB_low vb_low 0 [expr {$vdd - $edge}]" \
        "XOFF_n off_n 0 0 0 sg13_lv_nmos w=1u l=0.13u" "VOFF_n off_n 0 1.2" \
        "XOFF_p 0 off_p off_p off_p sg13_lv_pmos w=1u l=0.13u" "VOFF_p off_p 0 1.2"
    lappend lines ".control" "set num_threads=1" "option numdgt=8" "op" \
        "let leak_vdd = -i(VDD_leak)" "let leak_vbias = -i(VB_leak)" "let leak_vss = i(VSS_leak)" \
        "let hold_high = -i(VB_high)" "let hold_low = i(VB_low)" \
        "let free = v(vb_free)" "let settle_source = v(vb_source)" "let settle_sink = v(vb_sink)" \
        "let off_n = -i(VOFF_n)" "let off_p = -i(VOFF_p)"
    foreach name {leak_vdd leak_vbias leak_vss hold_high hold_low free settle_source settle_sink off_n off_p} {
        lappend lines "echo clamp_figure $name = \$&$name"
    }
    set index 0
    foreach instance {source sink} {
        foreach name [probes $ports $devices] {
            switch -- $name {
                vdd - vb - vss { set vector ${name}_$instance }
                default { set vector [string map [list xdut. x$instance.] $name] }
            }
            lappend lines "let node_[incr index] = v($vector)" "echo clamp_node $instance $name = \$&node_$index"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Read the figures of the operating points.
proc clamp_ladder::op_figures {log} {
    return [bench::parse $log clamp_figure \
        {leak_vdd leak_vbias leak_vss hold_high hold_low free settle_source settle_sink off_n off_p}]
}

# Read the node voltages of one operating point: node -> volts
proc clamp_ladder::op_nodes {log instance nodes} {
    set found {}
    foreach line [split $log \n] {
        if {![regexp "^clamp_node $instance (\\S+) = (.*)\$" $line -> name value]} continue
        set value [string trim $value]
        if {![regexp $bench::number $value]} { error "node $name of $instance is not a number: '$value'" }
        dict set found $name $value
    }
    foreach name $nodes {
        if {![dict exists $found $name]} { error "node $name of $instance is missing from the ngspice output" }
    }
    return $found
}

# Read a wrdata table with one scale column: {names rows}
proc clamp_ladder::waves {path count} {
    set text [read_text $path]
    set lines [split [string trim $text] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] != $count + 1} {
        error "$path has [llength $names] columns, expected [expr {$count + 1}]"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count + 1} { error "$path: short row '$line'" }
        foreach value $values {
            if {![regexp $bench::number $value]} { error "$path: '$value' is not a number" }
        }
        lappend rows $values
    }
    if {[llength $rows] < 2} { error "$path holds no waveform" }
    return [list $names $rows]
}

# Return each pair that the limits judge for one transistor: gate-source,
# gate-drain, drain-source, and gate-bulk only in accumulation
proc clamp_ladder::pairs {type drain gate source bulk} {
    set accumulation [expr {$type eq "n" ? $bulk - $gate : $gate - $bulk}]
    return [list gate-source [expr {abs($gate - $source)}] gate-drain [expr {abs($gate - $drain)}] \
        drain-source [expr {abs($drain - $source)}] gate-bulk [expr {max(0.0, $accumulation)}]]
}

# Find each device's worst pair over the rows of node voltages, where
# column maps each node to its index in a row: name -> {value pair}, the
# first pair kept on a tie
proc clamp_ladder::stress {devices ports column rows} {
    set result {}
    foreach device $devices {
        lassign $device name model type nets
        set indices {}
        foreach net $nets {
            set probe [node $net $ports]
            if {![dict exists $column $probe]} { error "no waveform of $probe for $name" }
            lappend indices [dict get $column $probe]
        }
        set worst [list -1.0 {}]
        foreach row $rows {
            set volts {}
            foreach index $indices { lappend volts [lindex $row $index] }
            foreach {pair value} [pairs $type {*}$volts] {
                if {$value > [lindex $worst 0]} { set worst [list $value $pair] }
            }
        }
        dict set result $name $worst
    }
    return $result
}

# Add one case's stress to the total, keeping each device's larger record
# {value pair case}; the earlier record stays on a tie
proc clamp_ladder::accumulate {total found case} {
    dict for {name record} $found {
        lappend record $case
        if {![dict exists $total $name] || [lindex $record 0] > [lindex [dict get $total $name] 0]} {
            dict set total $name $record
        }
    }
    return $total
}

# Return the worst record of a total as {value device pair case}, the first
# device kept on a tie
proc clamp_ladder::worst {total} {
    if {![dict size $total]} { error "no device was judged" }
    set result [list -1.0 {} {} {}]
    dict for {name record} $total {
        if {[lindex $record 0] > [lindex $result 0]} {
            set result [list [lindex $record 0] $name {*}[lrange $record 1 end]]
        }
    }
    return $result
}

# Reduce one floating or late run to VBIAS's lowest and highest value once
# VDD is up, and its greatest distance from each rail over the whole run
proc clamp_ladder::window {rows ramp} {
    set low {}
    set high {}
    set span_vdd -1e9
    set span_vss -1e9
    foreach row $rows {
        lassign $row time vdd vb vss
        set span_vdd [expr {max($span_vdd, $vdd - $vb)}]
        set span_vss [expr {max($span_vss, $vb - $vss)}]
        if {$time >= $ramp} {
            set low [expr {$low eq "" ? $vb : min($low, $vb)}]
            set high [expr {$high eq "" ? $vb : max($high, $vb)}]
        }
    }
    if {$low eq ""} { error "the run ends before VDD is up at $ramp s" }
    return [list low_v $low high_v $high span_vdd_v $span_vdd span_vss_v $span_vss]
}

# Start ngspice on a deck in its folder.
proc clamp_ladder::launch {job} {
    variable running
    lassign $job folder deck
    set log [file rootname $deck].log
    file delete [file join $folder $log]
    set channel [open |[list sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} sh $folder $deck $log] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list clamp_ladder::finish $channel $job]
    incr running
}

proc clamp_ladder::finish {channel job} {
    variable running
    variable failures
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    lassign $job folder deck
    set log [file join $folder [file rootname $deck].log]
    if {$status} {
        lappend failures "ngspice failed on $deck ($message), see $log"
    } elseif {![file exists $log]} {
        lappend failures "ngspice wrote no output, $log is missing"
    } elseif {[regexp -line {^Error:?\s.*$} [read_text $log] problem]} {
        lappend failures "ngspice reported '$problem', see $log"
    }
    incr running -1
}

# Run every {folder deck} job with at most LIMIT ngspice processes at once.
proc clamp_ladder::pool {jobs limit} {
    variable running
    variable failures
    global env
    set env(OMP_NUM_THREADS) 1
    set running 0
    set failures {}
    set waiting $jobs
    set done 0
    while {[llength $waiting] || $running} {
        while {[llength $waiting] && $running < $limit} {
            launch [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
        }
        vwait clamp_ladder::running
        if {[incr done] % 10 == 0 || $done == [llength $jobs]} {
            puts "clamp_ladder: $done of [llength $jobs] runs done"
        }
    }
    if {[llength $failures]} { error [join $failures \n] }
}

# Write the kit's .spiceinit into a run folder, with the kit's path in place
# of $PDK_ROOT/$PDK, so that no PDK setting of the caller's shell leaks in
proc clamp_ladder::spiceinit {folder} {
    set kit [file join [setting PDK_ROOT] ihp-sg13g2]
    set init [file join $kit libs.tech ngspice .spiceinit]
    set text [string map [list {$PDK_ROOT/$PDK} $kit] [read_text $init]]
    write_text [file join $folder .spiceinit] $text
}

# Write the corner's header and the kit's .spiceinit into a run folder.
proc clamp_ladder::prepare {folder process temp} {
    set library [file join [setting PDK_ROOT] ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    if {![file exists $library]} { error "missing $library" }
    file mkdir $folder
    spiceinit $folder
    write_text [file join $folder header.spice] [join [list \
        "* $process at $temp C, written by bench/clamp_ladder.tcl" \
        ".lib \"$library\" mos_$process" \
        ".temp $temp" ""] \n]
    return [file join $folder header.spice]
}

# Write one point's decks and return its jobs.
proc clamp_ladder::decks {folder header netlist ports devices process temp vdd} {
    variable ramps
    set load [imbalance $process $temp]
    set nodes [probes $ports $devices]
    set decks [list ops.sp [op_deck $header $netlist $ports $devices $vdd $temp $load]]
    foreach {label ramp} $ramps {
        lappend decks driven_$label.sp [tran_deck driven_$label $header $netlist $ports $nodes $vdd $temp $ramp driven 0]
        foreach mode {float late} {
            foreach {side sign} {source 1 sink -1} {
                set case ${mode}_${label}_$side
                lappend decks $case.sp [tran_deck $case $header $netlist $ports $nodes $vdd $temp $ramp $mode [expr {$sign * $load}]]
            }
        }
    }
    set jobs {}
    foreach {name text} $decks {
        write_text [file join $folder $name] $text
        lappend jobs [list $folder $name]
    }
    return $jobs
}

# Reduce one point's runs to its figures, in print order.
proc clamp_ladder::figures {folder ports devices vdd} {
    variable ramps
    set nodes [probes $ports $devices]
    set log [read_text [file join $folder ops.log]]
    set op [op_figures $log]
    set result {}
    foreach {name key} {leak_vdd_na leak_vdd leak_vbias_na leak_vbias leak_vss_na leak_vss
            hold_high_na hold_high hold_low_na hold_low} {
        lappend result $name [expr {[dict get $op $key] * 1e9}]
    }
    foreach name {free settle_source settle_sink} {
        lappend result ${name}_v [dict get $op $name]
    }
    foreach name {off_n off_p} {
        lappend result ${name}_pa [expr {[dict get $op $name] * 1e12}]
    }

    # Judge the floating operating points like the runs
    set column {}
    set index 0
    foreach name $nodes { dict set column $name $index; incr index }
    set total {}
    set span_vdd [expr {$vdd - min([dict get $op settle_source], [dict get $op settle_sink])}]
    set span_vss [expr {max([dict get $op settle_source], [dict get $op settle_sink])}]
    foreach instance {source sink} {
        set values [op_nodes $log $instance $nodes]
        set row {}
        foreach name $nodes { lappend row [dict get $values $name] }
        set total [accumulate $total [stress $devices $ports $column [list $row]] settle_$instance]
    }

    # Judge every run
    set driven {}
    set columns {}
    set index 1
    foreach name $nodes { dict set columns $name $index; incr index }
    foreach {label ramp} $ramps {
        lassign [waves [file join $folder driven_$label.txt] [llength $nodes]] - rows
        set found [stress $devices $ports $columns $rows]
        set driven [accumulate $driven $found driven_$label]
        set total [accumulate $total $found driven_$label]
        foreach mode {float late} {
            foreach side {source sink} {
                set case ${mode}_${label}_$side
                lassign [waves [file join $folder $case.txt] [llength $nodes]] - rows
                set total [accumulate $total [stress $devices $ports $columns $rows] $case]
                set reduced {}
                foreach row $rows { lappend reduced [lrange $row 0 3] }
                set window [window $reduced $ramp]
                foreach {name value} $window {
                    lappend result ${case}_$name $value
                }
                set span_vdd [expr {max($span_vdd, [dict get $window span_vdd_v])}]
                set span_vss [expr {max($span_vss, [dict get $window span_vss_v])}]
            }
        }
    }
    lappend result span_vdd_v $span_vdd span_vss_v $span_vss \
        device_v [lindex [worst $total] 0] device_driven_v [lindex [worst $driven] 0]
    return [list $result $total $driven]
}

# Print one point's figures, each name after the prefix, then each device's
# worst pair.
proc clamp_ladder::report {prefix figures total driven} {
    foreach {name value} $figures {
        puts "$prefix$name = [format %.6g $value]"
    }
    dict for {name record} $total {
        lassign $record value pair case
        puts [format "clamp_ladder: %sdevice %s worst %.4f V %s in %s" $prefix $name $value $pair $case]
    }
    lassign [worst $driven] value name pair case
    puts [format "clamp_ladder: %sdriven worst %.4f V %s %s in %s" $prefix $value $name $pair $case]
}

proc clamp_ladder::main {arguments} {
    variable cell
    global env

    # Run one corner under signoff, or the whole grid alone
    if {[info exists env(SIGNOFF_DIR)] && ![llength $arguments]} {
        set folder [file normalize [setting SIGNOFF_DIR]]
        set points [list [list [setting SIGNOFF_PROCESS] [setting SIGNOFF_TEMP] [voltage SIGNOFF_VDD24] \
            $folder [file normalize [setting SIGNOFF_HEADER]] {}]]
        set source [file normalize [setting SIGNOFF_NETLIST]]
        set jobs 1
        if {![file exists [file join $folder .spiceinit]]} { spiceinit $folder }
    } else {
        set settings [options $arguments]
        set work [file normalize [dict get $settings -work]]
        set source [file normalize [dict get $settings -netlist]]
        set jobs [dict get $settings -jobs]
        set points {}
        foreach process [dict get $settings -process] {
            foreach temp [dict get $settings -temp] {
                foreach vdd [dict get $settings -vdd] {
                    set name [format %s_%sC_%sV $process [string map {- m} $temp] [string map {. p} [format %.2f $vdd]]]
                    lappend points [list $process $temp $vdd [file join $work $name] {} $name.]
                }
            }
        }
    }
    puts "clamp_ladder: $cell from $source, [llength $points] points"

    # Read the netlist and write every deck
    set text [simulable [read_text $source]]
    lassign [devices $text $cell] ports devices
    set all {}
    foreach point $points {
        lassign $point process temp vdd folder header prefix
        if {$header eq ""} {
            file delete -force $folder
            set header [prepare $folder $process $temp]
        }
        set netlist [file join $folder netlist.spice]
        write_text $netlist $text
        lappend all {*}[decks $folder $header $netlist $ports $devices $process $temp $vdd]
    }

    # Run ngspice, then print the figures
    puts "clamp_ladder: [llength $all] ngspice runs, $jobs at a time"
    pool $all $jobs
    foreach point $points {
        lassign $point process temp vdd folder header prefix
        report $prefix {*}[figures $folder $ports $devices $vdd]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {clamp_ladder::main $argv} message]} {
        clamp_ladder::fail $message
    }
}
