# Isolation clamp bench

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Source the stress bench once, for its netlist reader and the delay bench's
# top-cell search, because a second source fails on its namespace import.
if {[info commands ::stress::devices] eq ""} {
    source [file join [file dirname [file normalize [info script]]] stress.tcl]
}

namespace eval clamp {
    namespace import ::bench::*

    # Pins of each cell. data: the swept input and the variable of its high
    # level. enable: the pin with its asserted and its released level, each
    # 0 or a variable. rail: the pin that the output is clamped to. supplies:
    # each supply pin with its variable and share; "off" puts it at 0 V in
    # the clamp sweep. ground: the 0 V pin.
    variable cells {
        plest_isolo_1 {
            data {A SIGNOFF_VDDH}
            enable {ISO SIGNOFF_VDDH 0}
            output Y
            rail VSS
            supplies {VDD {SIGNOFF_VDDH 1} VDDL {SIGNOFF_VDD 1 off}}
            ground VSS
        }
    }

    # Sample the data input every 10 mV. Below threshold a current changes at
    # most tenfold per 46 mV (kT/q ln 10 at -40 C), so a sampled peak is at
    # least 78% of the true one, while a conducting path draws microamperes
    # and a cut one well under a nanoampere.
    variable step 0.01

    # Limits of the spec rows, for the table only: the output as a share of
    # VDD, and each supply's current in nA
    variable distance_limit 0.1
    variable current_limit 10.0

    # Largest difference between a driven node and its level, in V
    variable level_tolerance 1e-6

    variable seed 1
}

proc clamp::fail {message} {
    puts stderr "clamp: $message"
    exit 1
}

proc clamp::options {arguments} {
    set result [dict create netlist ""]
    if {[llength $arguments] % 2} { error "usage: clamp.tcl ?-netlist PATH?" }
    foreach {option value} $arguments {
        switch -- $option {
            -netlist { dict set result netlist $value }
            default { error "unknown option $option, expected -netlist PATH" }
        }
    }
    return $result
}

proc clamp::setup {cell} {
    variable cells
    if {![dict exists $cells $cell]} { error "unknown cell $cell, the bench knows [join [dict keys $cells] {, }]" }
    return [dict get $cells $cell]
}

# Name every pin of a setup by its role: pin -> role
proc clamp::roles {setup} {
    set roles [dict create [lindex [dict get $setup data] 0] data \
        [lindex [dict get $setup enable] 0] enable [dict get $setup output] output]
    foreach pin [dict keys [dict get $setup supplies]] { dict set roles $pin supply }
    dict set roles [dict get $setup ground] ground
    if {[dict size $roles] != [dict size [dict get $setup supplies]] + 4} {
        error "the setup names one pin twice: [join [dict keys $roles] {, }]"
    }
    set rail [dict get $setup rail]
    if {![dict exists $roles $rail] || [dict get $roles $rail] ni {supply ground}} {
        error "clamp rail $rail is not a supply or ground pin"
    }
    if {![dict exists $setup supplies VDD]} { error "the setup has no VDD supply" }
    return $roles
}

# Return the deck node of every port in port order, one node per pin.
proc clamp::connect {cell setup ports} {
    set roles [roles $setup]
    set upper [lmap port $ports {string toupper $port}]
    foreach pin [dict keys $roles] {
        if {$pin ni $upper} { error "cell $cell has no port $pin" }
    }
    set nodes {}
    foreach port $upper {
        if {![dict exists $roles $port]} { error "unknown port $port of cell $cell" }
        if {[string tolower $port] in $nodes} { error "port $port of cell $cell appears twice" }
        lappend nodes [string tolower $port]
    }
    return $nodes
}

# Resolve a level of the table: 0, or a corner variable times a share.
proc clamp::level {name {share 1}} {
    if {$name eq "0"} { return 0.0 }
    return [expr {[voltage $name] * $share}]
}

# Return the levels of a case (clamp or valid) as pin -> volts, with the
# data input at its high level and the enable asserted.
proc clamp::levels {setup case} {
    set result {}
    dict for {pin supply} [dict get $setup supplies] {
        lassign $supply name share state
        if {$state ni {"" off}} { error "supply $pin has an unknown state '$state'" }
        dict set result $pin [expr {$case eq "clamp" && $state eq "off" ? 0.0 : [level $name $share]}]
    }
    dict set result [dict get $setup ground] 0.0
    lassign [dict get $setup data] pin name
    dict set result $pin [level $name]
    lassign [dict get $setup enable] pin asserted
    dict set result $pin [level $asserted]
    return $result
}

proc clamp::released {setup} {
    return [level [lindex [dict get $setup enable] 2]]
}

# Name the pins whose current the bench reports, supplies first.
proc clamp::measured {setup} {
    return [concat [dict keys [dict get $setup supplies]] [list [dict get $setup ground]]]
}

# Name the columns of every data table after its scale, the sweep's index.
proc clamp::columns {setup} {
    set result [list v([string tolower [lindex [dict get $setup data] 0]]) v([string tolower [dict get $setup output]]) \
        v([string tolower [lindex [dict get $setup enable] 0]])]
    foreach pin [measured $setup] {
        lappend result v([string tolower $pin]) i(v[string tolower $pin])
    }
    return $result
}

# Return the number of equal steps, none over the step size, from 0 V to HIGH.
proc clamp::intervals {high} {
    variable step
    return [expr {max(1, int(ceil($high / $step - 1e-6)))}]
}

# Drive the data input from a swept index through a gain of one step,
# because a sweep in volts may stop a step short of its end by rounding.
proc clamp::deck {cell header copy nodes setup clamp valid} {
    variable seed
    set data [lindex [dict get $setup data] 0]
    set enable [lindex [dict get $setup enable] 0]
    set high [dict get $clamp $data]
    set count [intervals $high]
    set vectors [join [columns $setup]]
    set lines [list "* clamp bench $cell, written by bench/clamp.tcl" ".include \"$header\"" ".include \"$copy\"" "XDUT $nodes $cell"]
    dict for {pin volts} $clamp {
        if {$pin ne $data} { lappend lines "V$pin [string tolower $pin] 0 $volts" }
    }
    lappend lines "VSWEEP sweep 0 0" [format "E%s %s 0 sweep 0 %.17g" $data [string tolower $data] [expr {double($high) / $count}]] \
        ".control" "set num_threads=1" "set rndseed=$seed" "set wr_singlescale" "set wr_vecnames" "option numdgt=8"

    # sweep the data input with the core off
    lappend lines "dc VSWEEP 0 $count 1" "wrdata clamp_sweep.txt $vectors"

    # then each valid state, supplies up, enable asserted and released
    dict for {pin volts} $valid {
        if {$pin ni [list $data $enable] && $volts != [dict get $clamp $pin]} {
            lappend lines "alter V$pin dc=$volts"
        }
    }
    lappend lines "dc VSWEEP 0 $count $count" "wrdata clamp_asserted.txt $vectors" \
        "alter V$enable dc=[released $setup]" \
        "dc VSWEEP 0 $count $count" "wrdata clamp_released.txt $vectors" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# Read a wrdata table whose columns follow the scale: {rows}
proc clamp::read_table {path names} {
    set lines [split [string trim [read_text $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set count [expr {[llength $names] + 1}]
    if {[llength $header] != $count} {
        error "$path has [llength $header] columns, expected $count"
    }
    foreach name $names found [lrange $header 1 end] {
        if {![string equal -nocase $name $found]} { error "$path holds $found where $name belongs" }
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count} { error "$path: short row '$line'" }
        foreach value $values {
            if {![regexp $bench::number $value]} { error "$path: '$value' is not a number" }
        }
        lappend rows $values
    }
    if {![llength $rows]} { error "$path holds no data" }
    return $rows
}

# Check that a table holds its points from 0 V to HIGH at the data input
# and that each driven node sat at its level: pin -> volts
proc clamp::check_table {name rows setup levels high points} {
    variable level_tolerance
    if {[llength $rows] != $points} {
        error "the $name table holds [llength $rows] points, expected $points from 0 to $high V"
    }
    set data [lindex [dict get $setup data] 0]
    set first [lindex $rows 0 1]
    set last [lindex $rows end 1]
    if {abs($first) > $level_tolerance || abs($last - $high) > $level_tolerance} {
        error "$data runs from $first to $last V in the $name table, expected 0 to $high V"
    }
    set columns [columns $setup]
    dict for {pin volts} $levels {
        set index [lsearch -exact $columns v([string tolower $pin])]
        if {$index < 0} continue
        foreach row $rows {
            set found [lindex $row [expr {$index + 1}]]
            if {abs($found - $volts) > $level_tolerance} {
                error "$pin sat at $found V in the $name table, expected $volts V"
            }
        }
    }
}

# Return the largest value and its label, the first on a tie.
proc clamp::largest {values labels} {
    if {![llength $values]} { error "no value to judge" }
    set best [lindex $values 0]
    set where [lindex $labels 0]
    foreach value [lrange $values 1 end] label [lrange $labels 1 end] {
        if {$value > $best} {
            set best $value
            set where $label
        }
    }
    return [list $best $where]
}

# Return a column's values from a table, the scale being column 0.
proc clamp::column {setup rows name {magnitude 0}} {
    set index [lsearch -exact [columns $setup] $name]
    if {$index < 0} { error "no column $name" }
    incr index
    return [lmap row $rows { expr {$magnitude ? abs([lindex $row $index]) : [lindex $row $index]} }]
}

# Reduce the sweep and the valid tables to the figures, in print order, and
# return {figures where}, where names the point of each worst. Valid holds
# each enable state's table: {asserted rows released rows}
proc clamp::figures {setup sweep valid} {
    set data [lindex [dict get $setup data] 0]
    set enable [lindex [dict get $setup enable] 0]
    set output v([string tolower [dict get $setup output]])
    set rail v([string tolower [dict get $setup rail]])
    set points [lmap row $sweep {format "%s %.3f V" $data [lindex $row 1]}]

    # output distance from its rail over the sweep, against VDD's level
    set distances [lmap out [column $setup $sweep $output] reference [column $setup $sweep $rail] {
        expr {abs($out - $reference)}
    }]
    lassign [largest $distances $points] distance at
    lassign [dict get $setup supplies VDD] variable share
    set figures [list clamp_distance [expr {$distance / [level $variable $share]}] clamp_distance_v $distance]
    set where [dict create clamp_distance $at clamp_distance_v $at]

    # worst current of each pin over the sweep, then over the valid states
    set rows [concat {*}[dict values $valid]]
    set states {}
    dict for {state table} $valid {
        foreach row $table { lappend states [format "%s %s, %s %.3f V" $enable $state $data [lindex $row 1]] }
    }
    foreach {prefix table labels} [list crowbar $sweep $points leakage_valid $rows $states] {
        set currents {}
        set places {}
        foreach pin [measured $setup] {
            set name ${prefix}_[string tolower $pin]_na
            lassign [largest [column $setup $table i(v[string tolower $pin]) 1] $labels] current at
            lappend figures $name [expr {$current * 1e9}]
            dict set where $name $at
            lappend currents [expr {$current * 1e9}]
            lappend places "$pin, $at"
        }
        lassign [largest $currents $places] current at
        lappend figures ${prefix}_na $current
        dict set where ${prefix}_na $at
    }
    return [list $figures $where]
}

# Return each figure's limit, or "" where the bench sets none.
proc clamp::limit {name} {
    variable distance_limit
    variable current_limit
    if {$name eq "clamp_distance"} { return $distance_limit }
    if {[string match crowbar_*na $name]} { return $current_limit }
    return ""
}

# Judge a figure against its limit: over, within or "" without a limit.
proc clamp::verdict {name value} {
    set limit [limit $name]
    if {$limit eq ""} { return "" }
    return [expr {$value > $limit ? "over" : "within"}]
}

proc clamp::unit {name} {
    if {[string match *_na $name]} { return nA }
    if {[string match *_v $name]} { return V }
    return "share of VDD"
}

proc clamp::report {title figures where} {
    set lines [list "* $title" \
        "* Generated by bench/clamp.tcl. Currents are magnitudes, each at its worst point." \
        [format "%-24s %14s %-13s %8s %-8s %s" figure value unit limit verdict point]]
    foreach {name value} $figures {
        set limit [limit $name]
        set verdict [verdict $name $value]
        lappend lines [format "%-24s %14.6g %-13s %8s %-8s %s" $name $value [string map {{ } _} [unit $name]] \
            [expr {$limit eq "" ? "-" : $limit}] [expr {$verdict eq "" ? "-" : $verdict}] [dict get $where $name]]
    }
    return [join $lines \n]\n
}

proc clamp::main {arguments} {
    global env

    # read the corner and the netlist
    set options [options $arguments]
    set folder [file normalize [setting SIGNOFF_DIR]]
    set header [file normalize [setting SIGNOFF_HEADER]]
    read_text $header
    set netlist [netlist [dict get $options netlist]]
    variable seed
    set seed [seed $seed]
    set text [read_text $netlist]
    set cell [delay::top $text]
    set setup [setup $cell]
    set nodes [connect $cell $setup [ports $text $cell]]
    lassign [stress::devices $text $cell] - copy

    # resolve the levels of both cases
    set clamp [levels $setup clamp]
    set valid [levels $setup valid]
    set data [lindex [dict get $setup data] 0]
    set enable [lindex [dict get $setup enable] 0]
    set high [dict get $clamp $data]
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "?"}]
    set temperature [expr {[info exists env(SIGNOFF_TEMP)] ? $env(SIGNOFF_TEMP) : "?"}]
    set supplies [lmap pin [dict keys [dict get $setup supplies]] {string cat "$pin " [dict get $clamp $pin] " V"}]
    puts [format "clamp: %s at corner %s, %s C, %s, %s asserted at %s V, %s from 0 to %s V in %d steps of %.3g mV" \
        $cell $corner $temperature [join $supplies {, }] $enable [dict get $clamp $enable] $data $high \
        [intervals $high] [expr {1e3 * $high / [intervals $high]}]]

    # simulate
    file mkdir $folder
    set tables {clamp_sweep clamp_asserted clamp_released}
    foreach name $tables { file delete [file join $folder $name.txt] }
    write_text [file join $folder clamp_cell.spice] $copy
    write_text [file join $folder clamp.sp] [deck $cell $header [file join $folder clamp_cell.spice] $nodes $setup $clamp $valid]
    simulate $folder clamp.sp

    # read the tables and check the levels in each
    set names [columns $setup]
    set sweep [read_table [file join $folder clamp_sweep.txt] $names]
    check_table sweep $sweep $setup [dict remove $clamp $data] $high [expr {[intervals $high] + 1}]
    set asserted [read_table [file join $folder clamp_asserted.txt] $names]
    check_table asserted $asserted $setup [dict remove $valid $data] $high 2
    set released [read_table [file join $folder clamp_released.txt] $names]
    check_table released $released $setup [dict replace [dict remove $valid $data] $enable [released $setup]] $high 2

    # reduce, write the table and print the figures
    lassign [figures $setup $sweep [list asserted $asserted released $released]] figures where
    set table [file join $folder clamp_table.txt]
    write_text $table [report "clamp of $cell at corner $corner, $temperature C, [join $supplies {, }] in the sweep" $figures $where]
    puts "clamp: [llength $sweep] sweep points, table in $table"
    foreach {name value} $figures {
        if {[verdict $name $value] eq "over"} {
            puts [format "clamp: %s %.4g %s is over its limit of %s at %s" $name $value [unit $name] \
                [limit $name] [dict get $where $name]]
        }
    }
    foreach {name value} $figures {
        puts "$name = [format %.4g $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {clamp::main $argv} message]} {
        clamp::fail $message
    }
}
