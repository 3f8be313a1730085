# Device stress bench

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Source the delay bench once for its top-cell search and edge timing,
# because sourcing it twice fails on its namespace import.
if {[info commands ::delay::top] eq ""} {
    source [file join [file dirname [file normalize [info script]]] delay.tcl]
}

namespace eval stress {
    namespace import ::bench::*
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Ports of each cell: inputs and their high level, output, supplies, ground.
    # A port marked half sits at half the level of the port that it names. In
    # a cell with several inputs each one switches in turn, while the others
    # are held at the level (low or high) that lets it control the output.
    variable cells {
        plest_lsdn12_1 {A {input SIGNOFF_VDDH} Y output VDD {supply SIGNOFF_VDD} VSS ground}
        plest_lsup24_1 {A {input SIGNOFF_VDD} Y output VDD {supply SIGNOFF_VDD24} VBIAS {half VDD} VSS ground}
        plest_isolo_1 {A {input SIGNOFF_VDDH high} ISO {input SIGNOFF_VDDH low} Y output
            VDD {supply SIGNOFF_VDDH} VDDL {supply SIGNOFF_VDD} VSS ground}
        plest_lsup33_1 {A {input SIGNOFF_VDD} Y output VDD {supply SIGNOFF_VDDH} VDDL {supply SIGNOFF_VDD} VSS ground}
    }

    variable models {
        sg13_lv_nmos {lv n} sg13_lv_pmos {lv p}
        sg13_hv_nmos {hv n} sg13_hv_pmos {hv p}
    }

    # Transient cases as name, input slew, output load
    variable cases {
        50ps_10fF 50e-12 10e-15
        18.6ps_1fF 18.6e-12 1e-15
        18.6ps_300fF 18.6e-12 300e-15
        2.5ns_1fF 2.5e-9 1e-15
        2.5ns_300fF 2.5e-9 300e-15
    }
    variable rail_share 0.1

    # Step control. With ngspice's default truncation tolerances the step
    # never left its maximum on these femtofarad nodes, so every run cost
    # its stop time over the maximum step. A tight trtol lets ngspice place
    # fine steps on the edges and coarse ones between them, and reltol 1e-4
    # keeps the Newton error well below the 1 mV that the figures need. A
    # divisor above one divides the maximum step by it and trtol by its cube,
    # which shortens every step about as much, for the study that compares a
    # case with its quarter-step run.
    variable longest_step 1e-9
    variable truncation 0.003
    variable relative 1e-4
    variable divisor 1

    # Every probed node must move less than the tolerance over the last span
    # before each input edge and before the stop time.
    variable settle_span 1e-9
    variable settle_tolerance 1e-3
    variable end_margin 1e-12

    # Power-up cases of the ladder
    variable ramp_cases {together late floating}
    variable ramp_lead 10e-9
    variable ramp_time 1e-6
    variable ramp_toggle 2e-6
    variable ramp_bias_delay 1e-6
    variable ramp_pulse 100e-9
    variable ramp_slew 50e-12
    variable ramp_load 10e-15

    # A floating VBIAS drifts too slowly for the truncation error to notice,
    # so the power-up cases keep a short maximum step.
    variable ramp_step 1e-9
    variable ramp_truncation 1e-3
    variable ramp_switch {ron=10 roff=1e12}
    variable ramp_settled 0.9

    variable pairs {gs gd ds gb db sb}
    variable gate_pairs {gs gd gb}
    variable junction_pairs {db sb}
    variable short_length {n 0.6 p 0.5}
    variable short_limit 1.32
    variable seed 1
}

proc stress::fail {message} {
    puts stderr "stress: $message"
    exit 1
}

proc stress::options {arguments} {
    variable root
    set result [dict create netlist "" ramps 0 divisor 1 \
        clamp [file join $root build extracted plest_tapladder_1.spice]]
    set count [llength $arguments]
    for {set index 0} {$index < $count} {incr index} {
        set option [lindex $arguments $index]
        switch -- $option {
            -ramps { dict set result ramps 1 }
            -netlist - -clamp {
                if {$index + 1 >= $count} { error "$option needs a path" }
                dict set result [string range $option 1 end] [lindex $arguments [incr index]]
            }
            -step_divisor {
                if {$index + 1 >= $count} { error "$option needs a whole number" }
                set value [lindex $arguments [incr index]]
                if {![string is integer -strict $value] || $value < 1} {
                    error "$option needs a whole number of at least 1, not '$value'"
                }
                dict set result divisor $value
            }
            default { error "unknown option $option, expected -netlist PATH, -ramps, -clamp PATH or -step_divisor N" }
        }
    }
    return $result
}

# Convert a SPICE number with an optional scale suffix.
proc stress::quantity {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
            $word -> value suffix]} {
        error "'$word' is not a number"
    }
    if {$suffix ne ""} { set value [expr {$value * [dict get $scales [string tolower $suffix]]}] }
    return [expr {double($value)}]
}

# Read the MOS devices of subcircuit TOP and return {devices copy}, where the
# copy is the netlist with continuation lines joined and CDL M lines made X lines.
proc stress::devices {text top} {
    variable models

    # join continuation lines, keeping the number of each first line
    set logical {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+" && [llength $logical]} {
            lset logical end 1 "[lindex $logical end 1] [string range $line 1 end]"
        } else {
            lappend logical [list $number $line]
        }
    }
    set defined {}
    foreach entry $logical {
        set words [regexp -all -inline {\S+} [lindex $entry 1]]
        if {[string equal -nocase [lindex $words 0] .subckt]} { lappend defined [string tolower [lindex $words 1]] }
    }

    set devices {}
    set copy {}
    set inside ""
    foreach entry $logical {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        set kind [string index $first 0]

        # pass comments, blank lines and subcircuit bounds
        if {$first eq "" || $kind eq "*"} {
            lappend copy $line
            continue
        }
        if {$first eq ".subckt"} {
            if {$inside ne ""} { error "line $number opens a subcircuit inside $inside: $line" }
            set inside [lindex $words 1]
            lappend copy $line
            continue
        }
        if {$first eq ".ends"} {
            if {$inside eq ""} { error "line $number closes no subcircuit: $line" }
            set inside ""
            lappend copy $line
            continue
        }
        if {$first eq ".end"} {
            lappend copy $line
            continue
        }
        if {$kind ni {c r m x}} { error "unparsed line $number: $line" }
        if {$inside eq ""} { error "line $number lies outside a subcircuit: $line" }

        # split nets from parameters
        set nets {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                lappend parameters $word
            } elseif {[llength $parameters]} {
                error "unparsed line $number: $line"
            } else {
                lappend nets $word
            }
        }
        if {$kind in {c r}} {
            if {[llength $nets] < 3} { error "unparsed line $number: $line" }
            lappend copy $line
            continue
        }
        set model [string tolower [lindex $nets end]]
        set nets [lrange $nets 0 end-1]
        if {![dict exists $models $model]} {
            if {$model in $defined} {
                error "line $number instantiates subcircuit $model, but the netlist must be flat: $line"
            }
            error "unknown model $model on line $number: $line"
        }
        if {[llength $nets] != 4} { error "device on line $number has [llength $nets] nets, expected 4: $line" }
        lappend copy [expr {$kind eq "m" ? "X[string trimleft $line]" : $line}]
        if {[string tolower $inside] ne [string tolower $top]} continue

        # read the size
        set size {}
        foreach parameter $parameters {
            lassign [split $parameter =] key value
            set key [string tolower $key]
            if {$key in {l w}} {
                if {[catch {quantity $value} metres]} { error "device on line $number has a garbled $key: $line" }
                dict set size $key [expr {$metres * 1e6}]
            }
        }
        if {![dict exists $size l]} { error "device on line $number has no l: $line" }
        lassign [dict get $models $model] class type
        lassign $nets drain gate source bulk
        lappend devices [dict create name [lindex $words 0] model $model class $class type $type \
            drain $drain gate $gate source $source bulk $bulk l [dict get $size l] \
            w [expr {[dict exists $size w] ? [dict get $size w] : ""}]]
    }
    if {$inside ne ""} { error "subcircuit $inside is not closed" }
    if {![llength $devices]} { error "subcircuit $top holds no MOS device" }
    return [list $devices [join $copy \n]\n]
}

# Map each port of CELL onto a bench node and return the connection:
# the node list in port order and every node's role and level.
proc stress::connect {cell ports} {
    variable cells
    if {![dict exists $cells $cell]} { error "unknown cell $cell, the bench knows [join [dict keys $cells] {, }]" }
    set table [dict get $cells $cell]
    set upper {}
    foreach port $ports { lappend upper [string toupper $port] }
    foreach port [dict keys $table] {
        if {$port ni $upper} { error "cell $cell has no port $port" }
    }
    set nodes {}
    set roles {}
    foreach port $upper {
        if {![dict exists $table $port]} { error "unknown port $port of cell $cell" }
        set role [dict get $table $port]
        set node [expr {[lindex $role 0] eq "ground" ? 0 : [string tolower $port]}]
        if {$node in $nodes} { error "port $port of cell $cell appears twice" }
        lappend nodes $node
        dict set roles $node $role
    }
    set count 0
    dict for {node entry} $roles { if {[lindex $entry 0] eq "output"} { incr count } }
    if {$count != 1} { error "cell $cell has $count ports of kind output, expected one" }

    # every input of a cell with several needs its held level
    set inputs [inputs $roles]
    if {![llength $inputs]} { error "cell $cell has 0 ports of kind input, expected at least one" }
    if {[llength $inputs] > 1} {
        foreach node $inputs {
            set held [lindex [dict get $roles $node] 2]
            if {$held ni {low high}} {
                error "input [string toupper $node] of cell $cell is held at '$held', expected low or high"
            }
        }
    }
    return [dict create nodes $nodes roles $roles]
}

# Return the input nodes in port order.
proc stress::inputs {roles} {
    set result {}
    dict for {node entry} $roles {
        if {[lindex $entry 0] eq "input"} { lappend result $node }
    }
    return $result
}

# Return the source lines that hold every input but INPUT at its level.
proc stress::held {roles levels input} {
    set lines {}
    foreach node [inputs $roles] {
        if {$node eq $input} continue
        set level 0
        if {[lindex [dict get $roles $node] 2] eq "high"} { set level [dict get $levels $node] }
        lappend lines "VHOLD_[string toupper $node] $node 0 $level"
    }
    return $lines
}

# Resolve the level of every driven node from the corner's settings.
proc stress::levels {roles} {
    set levels {}
    dict for {node role} $roles {
        lassign $role kind name
        if {$kind in {input supply}} { dict set levels $node [voltage $name] }
    }
    dict for {node role} $roles {
        lassign $role kind name
        if {$kind eq "half"} {
            set other [string tolower $name]
            if {![dict exists $levels $other]} { error "port [string toupper $node] follows $name, which has no level" }
            dict set levels $node [expr {[dict get $levels $other] / 2.0}]
        }
    }
    return $levels
}

proc stress::node {roles role} {
    dict for {node entry} $roles {
        if {[lindex $entry 0] eq $role} { return $node }
    }
    return ""
}

# Return the vector expression of NET inside INSTANCE.
proc stress::probe {net instance ports nodes} {
    set index [lsearch -exact $ports [string tolower $net]]
    if {$index >= 0} {
        set node [lindex $nodes $index]
        return [expr {$node eq "0" ? 0 : "v($node)"}]
    }
    return "v([string tolower $instance].[string tolower $net])"
}

# Return the ngspice expression of PLUS minus MINUS, or "" when it is zero.
proc stress::difference {plus minus} {
    if {$plus eq $minus} { return "" }
    if {$minus eq "0"} { return $plus }
    if {$plus eq "0"} { return "-$minus" }
    return "$plus - $minus"
}

# Return each pair of a device as {pair expression}, with "" for a pair
# whose two terminals are one net.
proc stress::expressions {device} {
    dict with device {}
    set terms [dict create d $drain_probe g $gate_probe s $source_probe b $bulk_probe]
    set result {}
    foreach {pair plus minus} {gs g s gd g d ds d s} {
        set text [difference [dict get $terms $plus] [dict get $terms $minus]]
        lappend result $pair [expr {$text eq "" ? "" : "abs($text)"}]
    }

    # accumulation and reverse junctions have a sign
    if {$type eq "n"} {
        set signed {gb b g db d b sb s b}
    } else {
        set signed {gb g b db b d sb b s}
    }
    foreach {pair plus minus} $signed {
        lappend result $pair [difference [dict get $terms $plus] [dict get $terms $minus]]
    }
    return $result
}

# Add the probes of each device's terminals.
proc stress::attach {devices instance cell ports nodes} {
    set lower {}
    foreach port $ports { lappend lower [string tolower $port] }
    set result {}
    foreach device $devices {
        dict set device instance $instance
        dict set device cell $cell
        foreach terminal {drain gate source bulk} {
            dict set device ${terminal}_probe [probe [dict get $device $terminal] $instance $lower $nodes]
        }
        lappend result $device
    }
    return $result
}

# Return the control lines that measure every pair of every device.
proc stress::measures {devices} {
    set lines {}
    set saved {}
    set index 0
    foreach device $devices {
        foreach {pair expression} [expressions $device] {
            if {$expression eq ""} continue
            foreach probe [regexp -all -inline {v\([^)]*\)} $expression] {
                if {$probe ni $saved} { lappend saved $probe }
            }
            lappend lines "let pair_${index}_$pair = $expression" \
                "meas tran stress_${index}_$pair max pair_${index}_$pair" \
                "unlet pair_${index}_$pair"
        }
        incr index
    }
    return [list $saved $lines]
}

# Place the two input edges of a transient case and its longest step. The
# cell settles for as long as in the delay bench, so that a slow cell has
# settled before the second edge and before the stop time.
proc stress::timing {cell slew load} {
    variable longest_step
    variable truncation
    set timing [delay::timing $slew $load [delay::settling [delay::setup $cell]]]
    dict set timing step $longest_step
    dict set timing truncation $truncation
    return $timing
}

# Return the source lines of the fixed supplies.
proc stress::supplies {roles levels} {
    set lines {}
    dict for {node role} $roles {
        if {[lindex $role 0] in {supply half}} {
            lappend lines "V[string toupper $node] $node 0 [dict get $levels $node]"
        }
    }
    return $lines
}

proc stress::deck {title includes instances sources saved measures timing extra} {
    variable relative
    variable divisor
    dict with timing {}
    set lines [list "* $title"]
    foreach path $includes { lappend lines ".include \"$path\"" }
    set step [expr {$step / $divisor}]
    set lines [concat $lines $instances $sources [list \
        [format ".option reltol=%g trtol=%.6g" $relative [expr {$truncation / $divisor ** 3}]] \
        ".control" \
        "set num_threads=1" \
        "set rndseed=$stress::seed" \
        "save $saved" \
        [format "tran %.6g %.6g 0 %.6g" $step $stop $step]] $measures $extra [list ".endc" ".end"]]
    return [join $lines \n]\n
}

# Return the control lines that read every probe at both ends of each quiet
# span, given as {name end length}.
proc stress::settle_measures {probes spans} {
    set lines {}
    set index 0
    foreach probe $probes {
        foreach {name end length} $spans {
            lappend lines \
                [format "meas tran stress_settle_%d_%s_start find %s at=%.6g" $index $name $probe [expr {$end - $length}]] \
                [format "meas tran stress_settle_%d_%s_end find %s at=%.6g" $index $name $probe $end]
        }
        incr index
    }
    return $lines
}

# Fail when a probe moved more than the tolerance over a quiet span.
proc stress::check_settled {found probes spans case} {
    variable settle_tolerance
    set index 0
    foreach probe $probes {
        foreach {name end length} $spans {
            set values {}
            foreach side {start end} {
                set key stress_settle_${index}_${name}_$side
                if {![dict exists $found $key]} { error "measurement $key is missing in case $case" }
                lappend values [lindex [dict get $found $key] 0]
            }
            set moved [expr {abs([lindex $values 1] - [lindex $values 0])}]
            if {$moved > $settle_tolerance} {
                error [format "%s moved %.2f mV in the %.3g ns before the %s of case %s, more than %.2f mV, so the cell has not settled" \
                    $probe [expr {$moved * 1e3}] [expr {$length * 1e9}] \
                    [expr {$name eq "stop" ? "stop time" : "$name edge"}] $case [expr {$settle_tolerance * 1e3}]]
            }
        }
        incr index
    }
}

# Return the transient deck of one case, switching INPUT or else the first input.
proc stress::transient_deck {cell header copy connection levels slew load saved measures {input ""}} {
    variable end_margin
    set roles [dict get $connection roles]
    if {$input eq ""} { set input [node $roles input] }
    set output [node $roles output]
    set high [dict get $levels $input]
    set timing [timing $cell $slew $load]
    dict with timing {}
    set sources [concat [supplies $roles $levels] [held $roles $levels $input] [list \
        [format "VINPUT %s 0 dc 0 pwl(0 0 %.6g 0 %.6g %g %.6g %g %.6g 0)" $input \
            $rise [expr {$rise + $ramp}] $high $fall $high [expr {$fall + $ramp}]] \
        [format "CLOAD %s 0 %.6g" $output $load]]]
    set probes [probes $saved $output]
    set extra [concat [list \
        [format "meas tran stress_output_first find v(%s) at=%.6g" $output $fall] \
        [format "meas tran stress_output_second find v(%s) at=%.6g" $output [expr {$stop - $end_margin}]]] \
        [settle_measures $probes [spans $timing]]]
    return [deck "stress bench $cell, [format %.4g [expr {$slew * 1e12}]] ps, [format %.4g [expr {$load * 1e15}]] fF" \
        [list $header $copy] [list "XDUT [dict get $connection nodes] $cell"] $sources \
        $probes $measures $timing $extra]
}

# Return every probed node of a deck, the output included, in a fixed order.
proc stress::probes {saved output} {
    return [lsort -unique [concat $saved [list "v($output)"]]]
}

# Return the quiet spans of a transient case: one ending at the second input
# edge, one at the stop time.
proc stress::spans {timing} {
    variable end_margin
    variable settle_span
    return [list second [dict get $timing fall] $settle_span \
        stop [expr {[dict get $timing stop] - $end_margin}] $settle_span]
}

# Place the power-up ramp, the bias connection and the input toggle.
proc stress::ramp_timing {} {
    variable ramp_lead
    variable ramp_time
    variable ramp_toggle
    variable ramp_bias_delay
    variable ramp_pulse
    variable ramp_slew
    variable ramp_step
    variable ramp_truncation
    variable ramp_settled
    set up [expr {$ramp_lead + $ramp_time}]
    set rise [expr {$up + $ramp_toggle}]
    set fall [expr {$rise + $ramp_pulse}]
    return [dict create up $up settled [expr {$ramp_lead + $ramp_settled * $ramp_time}] \
        connect [expr {$up + $ramp_bias_delay}] rise $rise fall $fall \
        ramp [expr {$ramp_slew / 0.6}] stop [expr {$fall + $ramp_pulse}] step $ramp_step \
        truncation $ramp_truncation]
}

# Return the power-up deck of case NAME with the cell and the clamp.
proc stress::ramp_deck {name cell clamp header copies connection clamp_nodes levels saved measures} {
    variable ramp_lead
    variable ramp_switch
    variable ramp_load
    set roles [dict get $connection roles]
    set input [node $roles input]
    set output [node $roles output]
    set bias [node $roles half]
    set sources [held $roles $levels $input]
    set supply [string tolower [lindex [dict get $roles $bias] 1]]
    set timing [ramp_timing]
    dict with timing {}

    # ramp the bias port's supply and hold the others
    set top [dict get $levels $supply]
    set half [dict get $levels $bias]
    dict for {node role} $roles {
        if {[lindex $role 0] eq "supply" && $node ne $supply} {
            lappend sources "V[string toupper $node] $node 0 [dict get $levels $node]"
        }
    }
    lappend sources [format "V%s %s 0 pwl(0 0 %.6g 0 %.6g %g)" [string toupper $supply] $supply \
        $ramp_lead $up $top]
    switch -- $name {
        together {
            lappend sources [format "V%s %s 0 pwl(0 0 %.6g 0 %.6g %g)" [string toupper $bias] $bias \
                $ramp_lead $up $half]
        }
        late {
            # The bias generator settles behind its output switch and connects
            # at its final level. A source that holds VBIAS near 0 V while VDD
            # is up would overpower any clamp, so the user guide rules it out.
            lappend sources \
                [format "VBIASSOURCE biassource 0 pwl(0 0 %.6g 0 %.6g %g)" $ramp_lead $up $half] \
                [format "VBIASSWITCH biasswitch 0 pwl(0 0 %.6g 0 %.6g 1)" $connect [expr {$connect + 1e-9}]] \
                "SBIAS $bias biassource biasswitch 0 biasswitch" \
                ".model biasswitch sw vt=0.5 vh=0 $ramp_switch"
        }
        floating {}
        default { error "unknown ramp case $name" }
    }
    # Integrate with Gear, because the trapezoidal rule stopped on a too small
    # time step at the input toggle with VBIAS floating and 0.5 ns steps
    lappend sources \
        [format "VINPUT %s 0 dc 0 pwl(0 0 %.6g 0 %.6g %g %.6g %g %.6g 0)" $input \
            $rise [expr {$rise + $ramp}] [dict get $levels $input] $fall [dict get $levels $input] \
            [expr {$fall + $ramp}]] \
        [format "CLOAD %s 0 %.6g" $output $ramp_load] \
        ".option method=gear"
    set probes [probes [concat $saved [list "v($bias)"]] $output]
    set extra [concat [list \
        [format "meas tran stress_bias_low min v(%s) from=%.6g to=%.6g" $bias $settled $stop] \
        [format "meas tran stress_bias_high max v(%s) from=%.6g to=%.6g" $bias $settled $stop]] \
        [settle_measures $probes [ramp_spans $timing]]]
    return [deck "stress bench $cell with $clamp, power-up with bias $name" [concat [list $header] $copies] \
        [list "XDUT [dict get $connection nodes] $cell" "XCLAMP $clamp_nodes $clamp"] \
        $sources $probes $measures $timing $extra]
}

# Return the quiet spans of a power-up case: one ending at the input's rising
# edge, after the supplies and the bias have settled, and one at the stop time.
proc stress::ramp_spans {timing} {
    variable end_margin
    variable settle_span
    return [list rise [dict get $timing rise] $settle_span \
        stop [expr {[dict get $timing stop] - $end_margin}] $settle_span]
}

# Read the measurements of one run as {name {value time}}.
proc stress::results {log} {
    set found {}
    foreach line [split $log \n] {
        if {![regexp {^(stress_[A-Za-z0-9_]+)\s*=\s*(\S+)(?:\s+at=\s*(\S+))?\s*$} $line -> name value time]} continue
        if {![regexp $bench::number $value]} { error "measurement $name is not a number: '$value'" }
        if {$time ne "" && ![regexp $bench::number $time]} { error "time of $name is not a number: '$time'" }
        if {[dict exists $found $name]} { error "measurement $name is printed twice" }
        dict set found $name [list $value $time]
    }
    return $found
}

# Return every measurement of a case as a record {device pair case value time}.
proc stress::collect {found devices case} {
    set records {}
    set index 0
    foreach device $devices {
        foreach {pair expression} [expressions $device] {
            if {$expression eq ""} {
                lappend records [list $index $pair $case 0.0 ""]
                continue
            }
            set key stress_${index}_$pair
            if {![dict exists $found $key]} {
                error "device [dict get $device name] of [dict get $device cell] has no $pair result in case $case"
            }
            lassign [dict get $found $key] value time
            if {$time eq ""} { error "measurement $key has no time" }
            lappend records [list $index $pair $case $value $time]
        }
        incr index
    }
    return $records
}

# Keep the largest value of each device and pair over every case.
proc stress::reduce {records} {
    set worst {}
    foreach record $records {
        lassign $record device pair case value time
        if {![dict exists $worst $device $pair] || $value > [lindex [dict get $worst $device $pair] 0]} {
            dict set worst $device $pair [list $value $time $case]
        }
    }
    return $worst
}

# Tell whether VALUE exceeds LIMIT.
proc stress::over {value limit} {
    return [expr {$value > $limit}]
}

# Tell whether a device is short for its type.
proc stress::short {type length} {
    variable short_length
    return [expr {round($length * 1000.0) < round([dict get $short_length $type] * 1000.0)}]
}

# Tell whether a device breaks the short-device rule: an sg13_hv device
# below the rated length whose worst pair exceeds the limit.
proc stress::short_over {class type length worst} {
    variable short_limit
    return [expr {$class eq "hv" && [short $type $length] && [over $worst $short_limit]}]
}

# Return a device's worst gate pair, drain-source and junction.
proc stress::device_worst {pairs} {
    variable gate_pairs
    variable junction_pairs
    set gate 0.0
    foreach pair $gate_pairs { set gate [expr {max($gate, [lindex [dict get $pairs $pair] 0])}] }
    set junction 0.0
    foreach pair $junction_pairs { set junction [expr {max($junction, [lindex [dict get $pairs $pair] 0])}] }
    return [list $gate [lindex [dict get $pairs ds] 0] $junction]
}

# Reduce the worst pairs of every device to the printed figures.
proc stress::figures {devices worst} {
    set classes {}
    foreach device $devices { dict set classes [dict get $device class] 1 }
    set lv {gs 0.0 gd 0.0 ds 0.0 gb 0.0}
    set hv_gate 0.0
    set hv_drain 0.0
    set junction 0.0
    set short 0
    set index 0
    foreach device $devices {
        set pairs [dict get $worst $index]
        lassign [device_worst $pairs] gate drain reverse
        set junction [expr {max($junction, $reverse)}]
        if {[dict get $device class] eq "lv"} {
            foreach pair {gs gd ds gb} {
                dict set lv $pair [expr {max([dict get $lv $pair], [lindex [dict get $pairs $pair] 0])}]
            }
        } else {
            set hv_gate [expr {max($hv_gate, $gate)}]
            set hv_drain [expr {max($hv_drain, $drain)}]
            if {[short_over hv [dict get $device type] [dict get $device l] [expr {max($gate, $drain)}]]} {
                incr short
            }
        }
        incr index
    }
    set result {}
    if {[dict exists $classes lv]} {
        lappend result lv_worst_v [tcl::mathfunc::max {*}[dict values $lv]]
        foreach pair {gs gd ds gb} { lappend result lv_${pair}_v [dict get $lv $pair] }
    }
    if {[dict exists $classes hv]} {
        lappend result hv_gate_v $hv_gate hv_ds_v $hv_drain
    }
    lappend result junction_v $junction
    if {[dict exists $classes hv]} { lappend result hv_short_over $short }
    return $result
}

# Return the names of the short sg13_hv devices over the limit, with their worst.
proc stress::offenders {devices worst} {
    set result {}
    set index 0
    foreach device $devices {
        lassign [device_worst [dict get $worst $index]] gate drain
        set value [expr {max($gate, $drain)}]
        if {[short_over [dict get $device class] [dict get $device type] [dict get $device l] $value]} {
            lappend result $index $value
        }
        incr index
    }
    return $result
}

proc stress::length_text {value} {
    if {$value eq ""} { return - }
    return [format %.3f $value]
}

proc stress::table {title devices records offenders} {
    variable short_limit
    variable pairs

    # order the rows by device, pair and case, relying on a stable sort
    set ranked {}
    foreach record $records {
        lappend ranked [linsert $record end [lsearch -exact $pairs [lindex $record 1]]]
    }
    set ranked [lsort -integer -index 0 [lsort -integer -index end $ranked]]

    # widen the case column for cases named after their input
    set width 14
    foreach record $records { set width [expr {max($width, [string length [lindex $record 2]])}] }
    set lines [list \
        "* $title" \
        "* Generated by bench/stress.tcl. Values are the largest over each case, in volts, at the time in ns." \
        "* Gate-bulk counts accumulation only: bulk minus gate for nMOS, gate minus bulk for pMOS. A gate-bulk voltage with the channel inverted is not counted, because the channel then shields the oxide, and a negative value means that the gate never accumulated." \
        "* Drain-bulk and source-bulk are reverse junction voltages: drain or source minus bulk for nMOS, bulk minus drain or source for pMOS." \
        [format "%-24s %-14s %8s %8s %-4s %-*s %9s %10s %s" device model l_um w_um pair $width case value_v time_ns note]]
    foreach record $ranked {
        lassign $record index pair case value time
        set device [lindex $devices $index]
        set notes {}
        if {[dict exists $offenders $index]} { lappend notes short_over }
        if {$time eq ""} {
            set time -
            lappend notes "one net"
        } else {
            set time [format %.4f [expr {$time * 1e9}]]
        }
        lappend lines [string trimright [format "%-24s %-14s %8s %8s %-4s %-*s %9.4f %10s %s" \
            [dict get $device cell]/[dict get $device name] [dict get $device model] \
            [length_text [dict get $device l]] [length_text [dict get $device w]] \
            $pair $width $case $value $time [join $notes {, }]]]
    }
    dict for {index value} $offenders {
        set device [lindex $devices $index]
        lappend lines [format "* short sg13_hv device over %.2f V: %s/%s, %s, l %.3f um, worst %.4f V" \
            $short_limit [dict get $device cell] [dict get $device name] [dict get $device model] \
            [dict get $device l] $value]
    }
    return [join $lines \n]\n
}

# Read a netlist and return {cell ports devices copy}.
proc stress::load {path} {
    set text [read_text $path]
    set cell [delay::top $text]
    set ports [ports $text $cell]
    lassign [devices $text $cell] devices copy
    return [list $cell $ports $devices $copy]
}

# Run one deck and return its measurements and data rows.
proc stress::run {folder name text} {
    write_text [file join $folder $name.sp] $text
    set log [simulate $folder $name.sp]
    foreach pattern {{simulation\(s\) aborted} {Timestep too small} {singular matrix}} {
        if {[regexp -nocase -line "^.*$pattern.*\$" $log problem]} {
            error "ngspice reported '[string trim $problem]', see [file join $folder $name.log]"
        }
    }
    set rows ?
    regexp {No\. of Data Rows\s*:\s*(\d+)} $log -> rows
    return [list [results $log] $rows]
}

# Check that the output of a case sat near one rail before the second input
# edge and near the other at the end, so that the held inputs let it switch.
proc stress::switched {case first second rail} {
    variable rail_share
    set margin [expr {$rail_share * $rail}]
    foreach {start end} [list $first $second $second $first] {
        if {abs($start) <= $margin && abs($end - $rail) <= $margin} return
    }
    error [format "output of case %s sits at %.3f V before the second edge and %.3f V at the end, not at opposite rails of 0 and %.4g V, so a held input blocks it" \
        $case $first $second $rail]
}

# Run the five transient cases, once for each input of a cell with several,
# and return their records.
proc stress::transients {folder header cell connection levels devices} {
    variable cases
    set roles [dict get $connection roles]
    set inputs [inputs $roles]
    lassign [measures $devices] saved lines
    set records {}
    foreach input $inputs {
        foreach {name slew load} $cases {
            set start [clock milliseconds]
            if {[llength $inputs] > 1} {
                set case [string toupper $input]:$name
                set deck_name stress_${input}_$name
            } else {
                set case $name
                set deck_name stress_$name
            }
            set deck [transient_deck $cell $header [file join $folder stress_cell.spice] $connection $levels \
                $slew $load $saved $lines $input]
            lassign [run $folder $deck_name $deck] found rows
            set records [concat $records [collect $found $devices $case]]
            check_settled $found [probes $saved [node $roles output]] [spans [timing $cell $slew $load]] $case

            # show whether the output settled before each edge
            set settled {}
            foreach key {stress_output_first stress_output_second} {
                if {![dict exists $found $key]} { error "measurement $key is missing in case $case" }
                lappend settled [format %.3f [lindex [dict get $found $key] 0]]
            }
            puts [format "stress: case %s, %s points, output at %s V before the second edge and at the end, %.1f s" \
                $case $rows [join $settled { and }] [expr {([clock milliseconds] - $start) / 1000.0}]]
            if {[llength $inputs] > 1} {
                if {![dict exists $levels vdd]} { error "cell $cell has no VDD to judge its output by" }
                switched $case {*}[lmap key {stress_output_first stress_output_second} {
                    lindex [dict get $found $key] 0}] [dict get $levels vdd]
            }
        }
    }
    return $records
}

# Run the three power-up cases and return {records bias}, where bias holds
# each case's least and greatest VBIAS and its own figures.
proc stress::ramps {folder header cell clamp connection clamp_nodes levels devices} {
    variable ramp_cases
    lassign [measures $devices] saved lines
    set copies [list [file join $folder stress_cell.spice] [file join $folder stress_clamp.spice]]
    set records {}
    set bias {}
    foreach name $ramp_cases {
        set start [clock milliseconds]
        set deck [ramp_deck $name $cell $clamp $header $copies $connection $clamp_nodes $levels $saved $lines]
        lassign [run $folder stress_$name $deck] found rows
        set case_records [collect $found $devices $name]
        set roles [dict get $connection roles]
        check_settled $found [probes [concat $saved [list "v([node $roles half])"]] [node $roles output]] \
            [ramp_spans [ramp_timing]] $name
        set records [concat $records $case_records]
        foreach key {stress_bias_low stress_bias_high} {
            if {![dict exists $found $key]} { error "measurement $key is missing in case $name" }
        }
        set low [lindex [dict get $found stress_bias_low] 0]
        set high [lindex [dict get $found stress_bias_high] 0]
        dict set bias $name [list $low $high [figures $devices [reduce $case_records]]]
        puts [format "stress: case %s, %s points, VBIAS from %.4f to %.4f V once VDD is up, %.1f s" \
            $name $rows $low $high [expr {([clock milliseconds] - $start) / 1000.0}]]
    }
    return [list $records $bias]
}

# Connect the clamp's ports onto the cell's supply nodes.
proc stress::clamp_nodes {clamp clamp_ports cell ports connection} {
    set nodes [dict get $connection nodes]
    set roles [dict get $connection roles]
    set result {}
    foreach port $clamp_ports {
        set index [lsearch -exact -nocase $ports $port]
        if {$index < 0 || [lindex [dict get $roles [lindex $nodes $index]] 0] in {input output}} {
            error "port $port of clamp $clamp is not a supply of $cell"
        }
        lappend result [lindex $nodes $index]
    }
    return $result
}

# Print the summary of the sg13_hv devices, the short ones on stderr too.
proc stress::summary {devices worst offenders} {
    variable short_limit
    set index 0
    foreach device $devices {
        if {[dict get $device class] eq "hv"} {
            lassign [device_worst [dict get $worst $index]] gate drain
            puts [format "stress: %s/%s %s l %.3f um: gate %.4f V, drain-source %.4f V%s" \
                [dict get $device cell] [dict get $device name] [dict get $device model] [dict get $device l] \
                $gate $drain [expr {[dict exists $offenders $index] ? ", short and over $short_limit V" : ""}]]
        }
        incr index
    }
    dict for {index value} $offenders {
        set device [lindex $devices $index]
        puts stderr [format "stress: short device %s/%s (%s, l %.3f um) reaches %.4f V, over %.2f V" \
            [dict get $device cell] [dict get $device name] [dict get $device model] [dict get $device l] \
            $value $short_limit]
    }
}

proc stress::main {arguments} {
    global env

    # read the corner and the netlist
    set options [options $arguments]
    set ramps [dict get $options ramps]
    variable divisor
    set divisor [dict get $options divisor]
    set folder [setting SIGNOFF_DIR]
    set header [file normalize [setting SIGNOFF_HEADER]]
    read_text $header
    set netlist [netlist [dict get $options netlist]]
    variable seed
    set seed [seed $seed]
    lassign [load $netlist] cell ports devices copy
    set connection [connect $cell $ports]
    set levels [levels [dict get $connection roles]]
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "?"}]
    set temperature [expr {[info exists env(SIGNOFF_TEMP)] ? $env(SIGNOFF_TEMP) : "?"}]
    set supplies {}
    dict for {node level} $levels { lappend supplies "[string toupper $node] $level V" }
    puts "stress: $cell at corner $corner, $temperature C, [join $supplies {, }], [llength $devices] devices"
    if {$divisor > 1} { puts "stress: every time step divided by $divisor" }
    file mkdir $folder
    write_text [file join $folder stress_cell.spice] $copy
    set devices [attach $devices xdut $cell $ports [dict get $connection nodes]]

    # simulate
    set started [clock milliseconds]
    if {$ramps} {
        if {[node [dict get $connection roles] half] eq ""} {
            error "cell $cell has no bias port for the power-up cases"
        }
        set clamp_path [file normalize [dict get $options clamp]]
        lassign [load $clamp_path] clamp clamp_ports clamp_devices clamp_copy
        set clamp_nodes [clamp_nodes $clamp $clamp_ports $cell $ports $connection]
        write_text [file join $folder stress_clamp.spice] $clamp_copy
        puts "stress: clamp $clamp from $clamp_path, [llength $clamp_devices] devices"
        set devices [concat $devices [attach $clamp_devices xclamp $clamp $clamp_ports $clamp_nodes]]
        lassign [ramps $folder $header $cell $clamp $connection $clamp_nodes $levels $devices] records bias
        set prefix ramp_
    } else {
        set records [transients $folder $header $cell $connection $levels $devices]
        set prefix ""
    }

    # reduce and write the table
    set worst [reduce $records]
    set offenders [offenders $devices $worst]
    set title "stress of $cell at corner $corner, $temperature C, [join $supplies {, }]"
    if {$ramps} { append title ", power-up cases" }
    set table [file join $folder stress_table.txt]
    write_text $table [table $title $devices $records $offenders]
    set runs [llength $stress::ramp_cases]
    if {!$ramps} { set runs [expr {[llength [inputs [dict get $connection roles]]] * [llength $stress::cases] / 3}] }
    puts [format "stress: %d cases in %.1f s, table in %s" $runs \
        [expr {([clock milliseconds] - $started) / 1000.0}] $table]
    summary $devices $worst $offenders

    # print the figures
    foreach {name value} [figures $devices $worst] {
        puts "$prefix$name = [format [expr {$name eq "hv_short_over" ? {%d} : {%.4f}}] $value]"
    }
    if {$ramps} {
        set lows {}
        set highs {}
        dict for {name entry} $bias {
            lappend lows [lindex $entry 0]
            lappend highs [lindex $entry 1]
        }
        set low [tcl::mathfunc::min {*}$lows]
        set high [tcl::mathfunc::max {*}$highs]
        set roles [dict get $connection roles]
        set top [dict get $levels [string tolower [lindex [dict get $roles [node $roles half]] 1]]]
        puts [format "ramp_vbias_low_v = %.4f" $low]
        puts [format "ramp_vbias_high_v = %.4f" $high]
        puts [format "ramp_vbias_window_v = %.4f" [expr {max($top - $low, $high)}]]
        dict for {name entry} $bias {
            lassign $entry low high figures
            if {[dict exists $figures lv_worst_v]} {
                puts [format "ramp_%s_lv_worst_v = %.4f" $name [dict get $figures lv_worst_v]]
            }
            puts [format "ramp_%s_vbias_low_v = %.4f" $name $low]
            puts [format "ramp_%s_vbias_high_v = %.4f" $name $high]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stress::main $argv} message]} {
        stress::fail $message
    }
}
