# Device stress bench

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set bench [file join $root bench stress.tcl]
set work [file join $root build tests stress]
source [file join $root bench results.tcl]
source $bench

source [file join $root tcl files.tcl]
namespace import ::files::*

# Run the bench at the typical corner in its own folder and return {status stdout stderr}.
proc run_bench {name netlist {arguments {}} {changes {}} {path ""}} {
    global env bench work
    set folder [file join $work $name]
    set pdk [file join $env(PDK_ROOT) ihp-sg13g2]
    set header [results::prepare $folder typ $pdk]
    set settings [results::environment [file tail [file rootname $netlist]] typ $netlist $folder $header $pdk]
    set settings [dict merge $settings {SIGNOFF_VDD24 2.40 SIGNOFF_VBIAS 1.20} $changes]
    if {$path ne ""} { dict set settings PATH $path:$env(PATH) }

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

# Write an ngspice stand-in that prints CASE and exits with CODE.
proc fake_ngspice {name case code} {
    global work
    set folder [file join $work fake $name]
    set script "#!/bin/sh\n"
    if {$case ne ""} { append script "cat '$case'\n" }
    append script "exit $code\n"
    write_text [file join $folder ngspice] $script
    file attributes [file join $folder ngspice] -permissions 0755
    return $folder
}

# Return the figures printed as "name = value".
proc printed {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set found $name $value }
    }
    return $found
}

# Return the value of one row of a stress table.
proc table_value {path device pair case} {
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $device && [lindex $words 4] eq $pair && [lindex $words 5] eq $case} {
            return [lindex $words 6]
        }
    }
    error "no row for $device $pair $case in $path"
}

# Made-up worst pairs of one device as {pair {value time case}}.
proc pairs {gs gd ds gb {db 0.0} {sb 0.0}} {
    set result {}
    foreach pair {gs gd ds gb db sb} {
        lappend result $pair [list [set $pair] 1e-9 50ps_10fF]
    }
    return $result
}

proc device {name model l} {
    lassign [dict get $stress::models $model] class type
    return [dict create name $name model $model class $class type $type l $l w 1.0 cell plest_test_1]
}

set netlist [file join $root build extracted plest_lsdn12_1.spice]

# read netlists
test stress-quantity {SPICE numbers are read with their scale} -body {
    lmap word {0.13u 600.00n 1.5e-7 2MEG 10} { format %.4g [stress::quantity $word] }
} -result {1.3e-07 6e-07 1.5e-07 2e+06 10}

test stress-quantity-garbled {a length with a stray unit fails} -body {
    stress::quantity 0.13um
} -returnCodes error -result {'0.13um' is not a number}

test stress-devices-forms {extracted, schematic and CDL device lines are read} -body {
    set text [join {
        ".subckt part A Y VDD VSS"
        "*.PININFO A:I Y:O VDD:B VSS:B"
        "X0 Y inner VDD VDD sg13_lv_pmos ad=0.238p pd=2.08u as=0.238p ps=2.08u w=0.7u l=0.13u pre_layout=0"
        "XMN0 inner A VSS VSS sg13_hv_nmos m=1 w=400.00n l=600.00n ng=1"
        "MP0 inner A VDD VDD sg13_hv_pmos m=1 w=2.400u"
        "+ l=500.00n ng=4"
        "Cw0 A VDD 6.3546e-16"
        "R1 inner Y 10"
        ""
        ".ends part"} \n]
    lassign [stress::devices $text part] devices copy
    set result {}
    foreach device $devices {
        dict with device {}
        lappend result [list $name $model $drain $gate $source $bulk [format %.3f $l] [format %.3f $w]]
    }
    list $result [lindex [split $copy \n] 4]
} -result {{{X0 sg13_lv_pmos Y inner VDD VDD 0.130 0.700} {XMN0 sg13_hv_nmos inner A VSS VSS 0.600 0.400} {MP0 sg13_hv_pmos inner A VDD VDD 0.500 2.400}} {XMP0 inner A VDD VDD sg13_hv_pmos m=1 w=2.400u  l=500.00n ng=4}}

test stress-devices-garbled {a garbled device line fails with its number} -body {
    stress::devices [read_text [file join $cases stress_garbled.spice]] plest_lsdn12_1
} -returnCodes error -result {unparsed line 4: XP0 Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u stray}

test stress-devices-nokit {a device of an unknown model fails} -body {
    stress::devices [read_text [file join $cases stress_nokit.spice]] plest_lsdn12_1
} -returnCodes error -result {unknown model nokit_nmos on line 3: XN0 Y A VSS VSS nokit_nmos w=0.5u l=0.13u}

test stress-devices-diode {a diode line fails as unparsed} -body {
    stress::devices ".subckt part A VSS\nD0 A VSS dantenna\nX0 A A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n" part
} -returnCodes error -result {unparsed line 2: D0 A VSS dantenna}

test stress-devices-length {a device without l fails} -body {
    stress::devices ".subckt part A VSS\nX0 A A VSS VSS sg13_lv_nmos w=1u\n.ends\n" part
} -returnCodes error -result {device on line 2 has no l: X0 A A VSS VSS sg13_lv_nmos w=1u}

test stress-devices-nets {a device with three nets fails} -body {
    stress::devices ".subckt part A VSS\nX0 A A VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n" part
} -returnCodes error -result {device on line 2 has 3 nets, expected 4: X0 A A VSS sg13_lv_nmos w=1u l=0.13u}

test stress-devices-none {a netlist without a MOS device fails} -body {
    stress::devices ".subckt part A VSS\nC0 A VSS 1f\n.ends\n" part
} -returnCodes error -result {subcircuit part holds no MOS device}

test stress-devices-hierarchy {a subcircuit instance fails} -body {
    stress::devices ".subckt inner A VSS\nX0 A A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n.subckt part A VSS\nX1 A VSS inner\n.ends\n" part
} -returnCodes error -result {line 5 instantiates subcircuit inner, but the netlist must be flat: X1 A VSS inner}

test stress-devices-outside {a device outside every subcircuit fails} -body {
    stress::devices "X0 A A VSS VSS sg13_lv_nmos w=1u l=0.13u\n" part
} -returnCodes error -result {line 1 lies outside a subcircuit: X0 A A VSS VSS sg13_lv_nmos w=1u l=0.13u}

test stress-devices-open {a subcircuit without .ends fails} -body {
    stress::devices ".subckt part A VSS\nX0 A A VSS VSS sg13_lv_nmos w=1u l=0.13u\n" part
} -returnCodes error -result {subcircuit part is not closed}

test stress-top-two {a second top subcircuit fails} -body {
    delay::top ".subckt one A VSS\n.ends\n.subckt two A VSS\n.ends\n"
} -returnCodes error -result {the netlist holds 2 top-level subcircuits (one, two), expected one}

# connect cells
test stress-connect-down {the down-shifter's ports map onto bench nodes} -body {
    stress::connect plest_lsdn12_1 {A Y VDD VSS}
} -result {nodes {a y vdd 0} roles {a {input SIGNOFF_VDDH} y output vdd {supply SIGNOFF_VDD} 0 ground}}

test stress-connect-ladder {the ladder's bias follows half of its supply} -body {
    set connection [stress::connect plest_lsup24_1 {A Y VDD VBIAS VSS}]
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_VDD) 1.20
    set env(SIGNOFF_VDD24) 2.64
    set levels [stress::levels [dict get $connection roles]]
    array unset env SIGNOFF_*
    array set env $saved
    list [dict get $connection nodes] $levels
} -result {{a y vdd vbias 0} {a 1.20 vdd 2.64 vbias 1.32}}

test stress-connect-cell {an unknown cell fails} -body {
    stress::connect nokit_inv_1 {A Y VDD VSS}
} -returnCodes error -result {unknown cell nokit_inv_1, the bench knows plest_lsdn12_1, plest_lsup24_1, plest_isolo_1, plest_lsup33_1}

test stress-connect-port {an unknown port fails} -body {
    stress::connect plest_lsdn12_1 {A ISO Y VDD VSS}
} -returnCodes error -result {unknown port ISO of cell plest_lsdn12_1}

test stress-connect-missing {a port of the table that the cell lacks fails} -body {
    stress::connect plest_lsup24_1 {A Y VDD VSS}
} -returnCodes error -result {cell plest_lsup24_1 has no port VBIAS}

test stress-connect-isolation {the isolation cell's two inputs map onto their own nodes with their held levels} -body {
    set connection [stress::connect plest_isolo_1 {A ISO Y VDD VDDL VSS}]
    list [dict get $connection nodes] [stress::inputs [dict get $connection roles]] [dict get $connection roles]
} -result {{a iso y vdd vddl 0} {a iso} {a {input SIGNOFF_VDDH high} iso {input SIGNOFF_VDDH low} y output vdd {supply SIGNOFF_VDDH} vddl {supply SIGNOFF_VDD} 0 ground}}

test stress-connect-no-vddl {an isolation netlist without VDDL fails} -body {
    stress::connect plest_isolo_1 {A ISO Y VDD VSS}
} -returnCodes error -result {cell plest_isolo_1 has no port VDDL}

# Connect a made-up cell of the given table.
proc connect_table {table ports} {
    set saved $stress::cells
    dict set stress::cells plest_test_1 $table
    set status [catch {stress::connect plest_test_1 $ports} result]
    set stress::cells $saved
    return -code $status $result
}

test stress-connect-unheld {a second input without a held level fails} -body {
    connect_table {A {input SIGNOFF_VDDH high} B {input SIGNOFF_VDDH} Y output VDD {supply SIGNOFF_VDDH} VSS ground} {A B Y VDD VSS}
} -returnCodes error -result {input B of cell plest_test_1 is held at '', expected low or high}

test stress-connect-garbled-held {a held level other than low or high fails} -body {
    connect_table {A {input SIGNOFF_VDDH 1} B {input SIGNOFF_VDDH low} Y output VDD {supply SIGNOFF_VDDH} VSS ground} {A B Y VDD VSS}
} -returnCodes error -result {input A of cell plest_test_1 is held at '1', expected low or high}

test stress-connect-no-input {a cell without an input fails} -body {
    connect_table {Y output VDD {supply SIGNOFF_VDD} VSS ground} {Y VDD VSS}
} -returnCodes error -result {cell plest_test_1 has 0 ports of kind input, expected at least one}

test stress-connect-two-outputs {a cell with two outputs fails} -body {
    connect_table {A {input SIGNOFF_VDD} X output Y output VDD {supply SIGNOFF_VDD} VSS ground} {A X Y VDD VSS}
} -returnCodes error -result {cell plest_test_1 has 2 ports of kind output, expected one}

test stress-held {the inputs that stay put are held at their levels while the other switches} -body {
    set roles [dict get [stress::connect plest_isolo_1 {A ISO Y VDD VDDL VSS}] roles]
    set levels {a 3.30 iso 3.30 y 0 vdd 3.30 vddl 1.20}
    list [stress::held $roles $levels a] [stress::held $roles $levels iso]
} -result {{{VHOLD_ISO iso 0 0}} {{VHOLD_A a 0 3.30}}}

test stress-held-single {a single-input cell holds nothing} -body {
    stress::held [dict get [stress::connect plest_lsdn12_1 {A Y VDD VSS}] roles] {a 3.30 vdd 1.20} a
} -result {}

test stress-switched {an output at opposite rails in either order passes} -body {
    list [stress::switched A:50ps_10fF 3.3 0.0 3.3] [stress::switched ISO:50ps_10fF 0.0 3.3 3.3] \
        [stress::switched A:50ps_10fF 2.971 0.329 3.3]
} -result {{} {} {}}

test stress-switched-past {an output 10 mV past 10% of VDD from its rail fails} -body {
    stress::switched A:50ps_10fF 2.96 0.0 3.3
} -returnCodes error -result {output of case A:50ps_10fF sits at 2.960 V before the second edge and 0.000 V at the end, not at opposite rails of 0 and 3.3 V, so a held input blocks it}

test stress-switched-past-low {an output that ends 10 mV past 10% of VDD from ground fails} -body {
    stress::switched ISO:50ps_10fF 3.3 0.34 3.3
} -returnCodes error -result {output of case ISO:50ps_10fF sits at 3.300 V before the second edge and 0.340 V at the end, not at opposite rails of 0 and 3.3 V, so a held input blocks it}

test stress-switched-stuck {an output that stays low fails} -body {
    stress::switched A:50ps_10fF 0.0 0.0 3.3
} -returnCodes error -result {output of case A:50ps_10fF sits at 0.000 V before the second edge and 0.000 V at the end, not at opposite rails of 0 and 3.3 V, so a held input blocks it}

# settling before the second edge and the stop time
proc quiet {moves} {
    set found {}
    set index 0
    foreach {second stop} $moves {
        foreach {span move} [list second $second stop $stop] {
            dict set found stress_settle_${index}_${span}_start [list 1.2 {}]
            dict set found stress_settle_${index}_${span}_end [list [expr {1.2 + $move}] {}]
        }
        incr index
    }
    return $found
}
set quiet_probes {v(vdd) v(xdut.inner) v(y)}
set quiet_spans {second 1.5e-8 1e-9 stop 3e-8 1e-9}

test stress-settled-inside {probes that move just under 1 mV in either direction pass} -body {
    stress::check_settled [quiet {0.00099 -0.00099 -0.00099 0.0 0.0 0.00099}] $quiet_probes $quiet_spans 50ps_10fF
} -result {}

test stress-settled-second {a probe that moves just over 1 mV before the second edge fails} -body {
    stress::check_settled [quiet {0.0 0.0 0.00101 0.0 0.0 0.0}] $quiet_probes $quiet_spans 50ps_10fF
} -returnCodes error -result {v(xdut.inner) moved 1.01 mV in the 1 ns before the second edge of case 50ps_10fF, more than 1.00 mV, so the cell has not settled}

test stress-settled-stop {a probe that falls just over 1 mV before the stop time fails} -body {
    stress::check_settled [quiet {0.0 0.0 0.0 0.0 0.0 -0.00101}] $quiet_probes $quiet_spans 18.6ps_300fF
} -returnCodes error -result {v(y) moved 1.01 mV in the 1 ns before the stop time of case 18.6ps_300fF, more than 1.00 mV, so the cell has not settled}

test stress-settled-missing {a probe without its reading fails} -body {
    stress::check_settled [dict remove [quiet {0.0 0.0 0.0 0.0 0.0 0.0}] stress_settle_1_stop_start] \
        $quiet_probes $quiet_spans 50ps_10fF
} -returnCodes error -result {measurement stress_settle_1_stop_start is missing in case 50ps_10fF}

test stress-spans {a case is judged before its second edge and before its stop time, after the cell's window} -body {
    set timing [stress::timing plest_lsup24_1 50e-12 10e-15]
    lmap value [stress::spans $timing] { expr {[string is double -strict $value] ? [format %.6g $value] : $value} }
} -result {second 6.05833e-8 1e-9 stop 1.21066e-7 1e-9}

test stress-ramp-spans {a power-up case is judged before its input rises and before its stop time} -body {
    lmap value [stress::ramp_spans [stress::ramp_timing]] {
        expr {[string is double -strict $value] ? [format %.6g $value] : $value}
    }
} -result {rise 3.01e-6 1e-9 stop 3.21e-6 1e-9}

# time step
test stress-step-option {a step divisor is read as a whole number} -body {
    dict get [stress::options {-step_divisor 4}] divisor
} -result 4

test stress-step-option-zero {a step divisor of zero fails} -body {
    stress::options {-step_divisor 0}
} -returnCodes error -result {-step_divisor needs a whole number of at least 1, not '0'}

test stress-step-option-garbled {a fractional step divisor fails} -body {
    stress::options {-step_divisor 2.5}
} -returnCodes error -result {-step_divisor needs a whole number of at least 1, not '2.5'}

test stress-step-option-missing {a step divisor without its number fails} -body {
    stress::options {-step_divisor}
} -returnCodes error -result {-step_divisor needs a whole number}

test stress-step-deck {a divisor of 4 divides the longest step by 4 and trtol by 64} -body {
    set connection [stress::connect plest_lsdn12_1 {A Y VDD VSS}]
    set result {}
    foreach divisor {1 4} {
        set stress::divisor $divisor
        set deck [stress::transient_deck plest_lsdn12_1 header.spice cell.spice $connection {a 3.3 vdd 1.2} \
            18.6e-12 300e-15 {v(a)} {}]
        lappend result [lsearch -all -inline -regexp [split $deck \n] {^(\.option|tran )}]
    }
    set stress::divisor 1
    set result
} -result {{{.option reltol=0.0001 trtol=0.003} {tran 1e-09 3.0162e-08 0 1e-09}} {{.option reltol=0.0001 trtol=4.6875e-05} {tran 2.5e-10 3.0162e-08 0 2.5e-10}}}

test stress-step-ramps {the power-up cases keep their own longest step and trtol} -body {
    set timing [stress::ramp_timing]
    list [dict get $timing step] [dict get $timing truncation]
} -result {1e-9 1e-3}

test stress-table-long-case {a case named after its input widens the case column, and the values stay aligned} -body {
    set devices [list [device XA sg13_hv_nmos 0.6]]
    set records {{0 gs ISO:18.6ps_300fF 3.3 1e-9} {0 gs A:50ps_10fF 3.2 2e-9}}
    set lines [split [string trim [stress::table title $devices $records {}]] \n]
    list [regexp -all -inline {\S+} [lindex $lines 5]] [regexp -all -inline {\S+} [lindex $lines 6]] \
        [string first value_v [lindex $lines 4]] [string first 3.3000 [lindex $lines 5]] [string first 3.2000 [lindex $lines 6]]
} -result {{plest_test_1/XA sg13_hv_nmos 0.600 1.000 gs ISO:18.6ps_300fF 3.3000 1.0000} {plest_test_1/XA sg13_hv_nmos 0.600 1.000 gs A:50ps_10fF 3.2000 2.0000} 82 83 83}

test stress-expressions {the pairs of a pMOS with its source on a port and its drain inside} -body {
    set device [lindex [stress::attach [list [dict create name X0 type p drain inner gate A source VDD bulk VDD]] \
        xdut part {A Y VDD VSS} {a y vdd 0}] 0]
    stress::expressions $device
} -result {gs {abs(v(a) - v(vdd))} gd {abs(v(a) - v(xdut.inner))} ds {abs(v(xdut.inner) - v(vdd))} gb {v(a) - v(vdd)} db {v(vdd) - v(xdut.inner)} sb {}}

test stress-expressions-ground {an nMOS on ground has no ground term} -body {
    set device [lindex [stress::attach [list [dict create name X0 type n drain Y gate A source VSS bulk VSS]] \
        xdut part {A Y VDD VSS} {a y vdd 0}] 0]
    stress::expressions $device
} -result {gs abs(v(a)) gd {abs(v(a) - v(y))} ds abs(v(y)) gb -v(a) db v(y) sb {}}

# pick the worst
test stress-reduce-later {the larger value is kept when it comes second} -body {
    stress::reduce {{0 gs 50ps_10fF 1.20 1e-9} {0 gs 18.6ps_1fF 1.35 2e-9}}
} -result {0 {gs {1.35 2e-9 18.6ps_1fF}}}

test stress-reduce-earlier {the larger value is kept when it comes first} -body {
    stress::reduce {{0 gs 18.6ps_1fF 1.35 2e-9} {0 gs 50ps_10fF 1.20 1e-9}}
} -result {0 {gs {1.35 2e-9 18.6ps_1fF}}}

test stress-reduce-negative {the least negative gate-bulk value is kept} -body {
    stress::reduce {{1 gb 50ps_10fF -0.6 1e-9} {1 gb 2.5ns_1fF -0.2 3e-9} {1 gb 18.6ps_1fF -0.9 2e-9}}
} -result {1 {gb {-0.2 3e-9 2.5ns_1fF}}}

test stress-figures-order {the worst device is found in both orders} -body {
    set devices [list [device XA sg13_lv_nmos 0.13] [device XB sg13_lv_nmos 0.13]]
    set first [stress::figures $devices [list 0 [pairs 1.31 0.2 1.1 0.0] 1 [pairs 1.29 0.4 1.2 0.1]]]
    set second [stress::figures $devices [list 0 [pairs 1.29 0.4 1.2 0.1] 1 [pairs 1.31 0.2 1.1 0.0]]]
    list $first [expr {$first eq $second}]
} -result {{lv_worst_v 1.31 lv_gs_v 1.31 lv_gd_v 0.4 lv_ds_v 1.2 lv_gb_v 0.1 junction_v 0.0} 1}

test stress-figures-accumulation {a gate-bulk value that never accumulates counts as zero} -body {
    set devices [list [device XA sg13_lv_nmos 0.13]]
    dict get [stress::figures $devices [list 0 [pairs 0.5 0.5 0.5 -1.2]]] lv_gb_v
} -result 0.0

test stress-figures-junction {the worst reverse junction of any device is kept} -body {
    set devices [list [device XA sg13_lv_nmos 0.13] [device XB sg13_hv_pmos 0.5]]
    dict get [stress::figures $devices [list 0 [pairs 0.5 0.5 0.5 0.0 1.2 0.3] 1 [pairs 3.3 0.5 0.5 0.0 0.2 2.1]]] junction_v
} -result 2.1

test stress-figures-classes {a cell without sg13_hv devices prints no hv figure} -body {
    dict keys [stress::figures [list [device XA sg13_lv_nmos 0.13]] [list 0 [pairs 1 1 1 0]]]
} -result {lv_worst_v lv_gs_v lv_gd_v lv_ds_v lv_gb_v junction_v}

test stress-figures-hv-only {a cell without sg13_lv devices prints no lv figure} -body {
    stress::figures [list [device XA sg13_hv_nmos 0.6]] [list 0 [pairs 3.3 2.1 1.2 0]]
} -result {hv_gate_v 3.3 hv_ds_v 1.2 junction_v 0.0 hv_short_over 0}

# judge the short-device rule
test stress-over-past {a value 1 mV past the limit is over} -body {
    stress::over 1.651 1.65
} -result 1

test stress-over-inside {a value 1 mV inside the limit is not over} -body {
    stress::over 1.649 1.65
} -result 0

test stress-short-over {a short sg13_hv nMOS at 1.33 V fails} -body {
    stress::short_over hv n 0.45 1.33
} -result 1

test stress-short-inside {a short sg13_hv nMOS at 1.31 V passes} -body {
    stress::short_over hv n 0.45 1.31
} -result 0

test stress-short-rated {an sg13_hv nMOS at 0.6 um and a pMOS at 0.5 um are not short} -body {
    list [stress::short_over hv n 0.6 3.3] [stress::short_over hv p 0.5 3.3] [stress::short_over hv p 0.49 1.33]
} -result {0 0 1}

test stress-short-figure {a short device over 1.32 V is counted and one at 1.31 V is not} -body {
    set devices [list [device XA sg13_hv_nmos 0.45] [device XB sg13_hv_pmos 0.45] [device XC sg13_hv_nmos 0.6]]
    set worst [list 0 [pairs 1.33 0.2 1.1 0.0] 1 [pairs 1.31 0.2 1.1 0.0] 2 [pairs 3.3 2.1 1.2 0.0]]
    list [dict get [stress::figures $devices $worst] hv_short_over] [stress::offenders $devices $worst]
} -result {1 {0 1.33}}

test stress-short-drain {a short device with 1.33 V only from drain to source is counted} -body {
    set devices [list [device XA sg13_hv_nmos 0.45]]
    dict get [stress::figures $devices [list 0 [pairs 1.2 1.2 1.33 0.0]]] hv_short_over
} -result 1

test stress-short-table {the table names a short device over 1.32 V} -body {
    set devices [list [device XA sg13_hv_nmos 0.45] [device XB sg13_hv_nmos 0.6]]
    set records {{0 ds 50ps_10fF 1.33 1e-9} {1 ds 50ps_10fF 3.3 1e-9} {0 gs 50ps_10fF 1.2 2e-9}}
    set lines [split [string trim [stress::table title $devices $records {0 1.33}]] \n]
    set rows {}
    foreach line [lrange $lines 5 7] { lappend rows [regexp -all -inline {\S+} $line] }
    list {*}$rows [lindex $lines end]
} -result {{plest_test_1/XA sg13_hv_nmos 0.450 1.000 gs 50ps_10fF 1.2000 2.0000 short_over} {plest_test_1/XA sg13_hv_nmos 0.450 1.000 ds 50ps_10fF 1.3300 1.0000 short_over} {plest_test_1/XB sg13_hv_nmos 0.600 1.000 ds 50ps_10fF 3.3000 1.0000} {* short sg13_hv device over 1.32 V: plest_test_1/XA, sg13_hv_nmos, l 0.450 um, worst 1.3300 V}}

# read ngspice output
test stress-results {measurements are read with their times} -body {
    set found [stress::results [read_text [file join $cases stress_run_good.txt]]]
    list [dict get $found stress_1_gd] [dict get $found stress_output_second]
} -result {{6.000000e-01 4.560000e-12} {0.000000e+00 {}}}

test stress-results-nan {a measurement that is not a number fails} -body {
    stress::results [read_text [file join $cases stress_run_nan.txt]]
} -returnCodes error -result {measurement stress_1_ds is not a number: 'nan'}

# run the bench on broken input
test stress-run-garbled {a garbled netlist line fails the run} -body {
    lassign [run_bench garbled $netlist [list -netlist [file join $cases stress_garbled.spice]]] status output message
    list $status [printed $output] $message
} -result {1 {} {stress: unparsed line 4: XP0 Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u stray}}

test stress-run-nokit {an unknown model fails the run} -body {
    lassign [run_bench nokit $netlist [list -netlist [file join $cases stress_nokit.spice]]] status output message
    list $status [printed $output] $message
} -result {1 {} {stress: unknown model nokit_nmos on line 3: XN0 Y A VSS VSS nokit_nmos w=0.5u l=0.13u}}

test stress-run-netlist {a missing netlist fails the run} -body {
    lassign [run_bench netlist [file join $work absent.spice]] status output message
    list $status [printed $output] $message
} -match glob -result {1 {} {stress: cannot read */absent.spice}}

test stress-run-header {a missing header fails the run} -body {
    lassign [run_bench header $netlist {} [list SIGNOFF_HEADER [file join $work absent_header.spice]]] status output message
    list $status [printed $output] $message
} -match glob -result {1 {} {stress: cannot read */absent_header.spice}}

test stress-run-unset {a missing input level fails the run} -body {
    lassign [run_bench unset $netlist {} {SIGNOFF_VDDH ""}] status output message
    list $status [printed $output] $message
} -result {1 {} {stress: SIGNOFF_VDDH is not set}}

test stress-run-option {an unknown option fails the run} -body {
    lassign [run_bench option $netlist {-ramp}] status output message
    list $status $message
} -result {1 {stress: unknown option -ramp, expected -netlist PATH, -ramps, -clamp PATH or -step_divisor N}}

test stress-run-no-bias {the power-up cases on a cell without bias port fail} -body {
    lassign [run_bench no_bias $netlist {-ramps}] status output message
    list $status [printed $output] $message
} -result {1 {} {stress: cell plest_lsdn12_1 has no bias port for the power-up cases}}

test stress-run-no-clamp {the power-up cases without the clamp's netlist fail} -body {
    lassign [run_bench no_clamp [file join $cases stress_ladder.spice] \
        [list -ramps -clamp [file join $work absent_clamp.spice]]] status output message
    list $status [printed $output] $message
} -match glob -result {1 {} {stress: cannot read */absent_clamp.spice}}

# run the bench on broken simulator output
set two [file join $cases stress_two_devices.spice]

test stress-run-fake {the stand-in's good output gives figures} -body {
    set folder [fake_ngspice good [file join $cases stress_run_good.txt] 0]
    lassign [run_bench fake_good $two {} {} $folder] status output message
    list $status [dict get [printed $output] lv_gd_v] $message
} -result {0 0.6000 {}}

test stress-run-unsettled {a probe that still moves at the stop time fails the run} -body {
    set text [read_text [file join $cases stress_run_good.txt]]
    regsub -line {^stress_settle_1_stop_end\s*=.*$} $text {stress_settle_1_stop_end =  6.010100e-01} text
    write_text [file join $work unsettled.txt] $text
    set folder [fake_ngspice unsettled [file join $work unsettled.txt] 0]
    lassign [run_bench fake_unsettled $two {} {} $folder] status output message
    list $status [printed $output] $message
} -result {1 {} {stress: v(xdut.middle) moved 1.01 mV in the 1 ns before the stop time of case 50ps_10fF, more than 1.00 mV, so the cell has not settled}}

test stress-run-crash {an ngspice that exits with an error fails the run} -body {
    set folder [fake_ngspice crash [file join $cases stress_run_good.txt] 3]
    lassign [run_bench crash $two {} {} $folder] status output message
    list $status [printed $output] $message
} -match glob -result {1 {} {stress: ngspice failed (*), see */stress_50ps_10fF.log}}

test stress-run-missing {output without one measurement fails the run} -body {
    set folder [fake_ngspice missing [file join $cases stress_run_missing.txt] 0]
    lassign [run_bench missing $two {} {} $folder] status output message
    list $status [printed $output] $message
} -result {1 {} {stress: device XHALF of plest_lsdn12_1 has no gd result in case 50ps_10fF}}

test stress-run-error {an error line in the output fails the run} -body {
    set folder [fake_ngspice error [file join $cases stress_run_error.txt] 0]
    lassign [run_bench error $two {} {} $folder] status output message
    list $status [printed $output] $message
} -match glob -result {1 {} {stress: ngspice reported 'Error: no such vector pair_1_gs', see */stress_50ps_10fF.log}}

test stress-run-silent {no ngspice output fails the run} -body {
    set folder [fake_ngspice silent "" 0]
    lassign [run_bench silent $two {} {} $folder] status output message
    list $status [printed $output] $message
} -result {1 {} {stress: device XFULL of plest_lsdn12_1 has no gs result in case 50ps_10fF}}

# simulate two devices in both orders
set pair_runs {}
foreach {name path} [list two $two swapped [file join $cases stress_two_devices_swapped.spice]] {
    puts "stress: simulating [file tail $path]"
    dict set pair_runs $name [run_bench $name $path]
}

test stress-two-devices {the larger gate-source and gate-drain voltages are picked in both orders} -body {
    set result {}
    foreach name {two swapped} {
        lassign [dict get $pair_runs $name] status output message
        set figures [printed $output]
        lappend result $status [dict get $figures lv_gs_v] [dict get $figures lv_gd_v] $message
    }
    set result
} -result {0 1.2000 0.6000 {} 0 1.2000 0.6000 {}}

test stress-two-devices-table {the table holds both devices} -body {
    set table [file join $work two stress_table.txt]
    list [table_value $table plest_lsdn12_1/XFULL gs 50ps_10fF] [table_value $table plest_lsdn12_1/XHALF gs 50ps_10fF] \
        [table_value $table plest_lsdn12_1/XHALF gd 2.5ns_300fF]
} -result {1.2000 0.6000 0.6000}

# check the extracted down-shifter against a plain deck
puts "stress: simulating the extracted plest_lsdn12_1 at tt, 25 C"
set started [clock milliseconds]
lassign [run_bench extracted $netlist] status output message
puts "stress: bench took [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
set measured [printed $output]
puts "stress: bench printed [join [lmap {name value} $measured {string cat $name { } $value}] {, }]"

test stress-extracted {the bench gives every figure of the extracted netlist} -body {
    list $status [dict keys $measured] $message
} -result {0 {lv_worst_v lv_gs_v lv_gd_v lv_ds_v lv_gb_v hv_gate_v hv_ds_v junction_v hv_short_over} {}}

test stress-extracted-table {the table has a row for every device, pair and case} -body {
    set rows 0
    foreach line [split [read_text [file join $work extracted stress_table.txt]] \n] {
        if {[string match plest_lsdn12_1/* $line]} { incr rows }
    }
    set rows
} -result [expr {7 * 6 * 5}]

test stress-extracted-crosscheck {a plain deck's drain-source maximum of X1 agrees within 2 mV} -body {
    if {![file exists $netlist]} { error "missing $netlist, run make cells liberty" }
    set folder [file join $work crosscheck]
    set header [results::prepare $folder typ [file join $env(PDK_ROOT) ihp-sg13g2]]

    # drive 50 ps edges at 100 ps and 3.583 ns into 10 fF, as the bench does
    write_text [file join $folder crosscheck.sp] [join [list \
        "* cross-check of the stress bench" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "XDUT a y vdd 0 plest_lsdn12_1" \
        "VSUPPLY vdd 0 1.2" \
        "VINPUT a 0 pwl(0 0 100p 0 183.333p 3.3 3.58333n 3.3 3.66667n 0)" \
        "CLOAD y 0 10f" \
        ".option num_threads=1" \
        ".tran 2p 7.06667n 0 2p" \
        ".meas tran x1_ds max par('abs(v(xdut.inverted))')" \
        ".end"] \n]\n
    set env(OMP_NUM_THREADS) 1
    set env(PDK) ihp-sg13g2
    set log [exec sh -c {cd "$1" && ngspice -b crosscheck.sp 2>&1} sh $folder]
    if {![regexp -line {^x1_ds\s*=\s*(\S+)} $log -> deck]} { error "no x1_ds in the deck's output:\n$log" }
    set table [table_value [file join $work extracted stress_table.txt] plest_lsdn12_1/X1 ds 50ps_10fF]
    puts "stress: X1 drain-source at 50 ps and 10 fF, deck [format %.4f $deck] V, table $table V"
    expr {abs($deck - $table) <= 0.002}
} -result 1

# run the power-up cases on the stand-in ladder and clamp
puts "stress: simulating the power-up cases on the stand-in ladder and clamp"
lassign [run_bench ramps [file join $cases stress_ladder.spice] \
    [list -ramps -clamp [file join $cases stress_clamp.spice]]] status output message
set ramps [printed $output]
puts "stress: ramp_lv_worst_v [dict get [dict merge {ramp_lv_worst_v none} $ramps] ramp_lv_worst_v]"

test stress-ramps {the power-up cases give figures} -body {
    set names {}
    foreach name {ramp_lv_worst_v ramp_vbias_low_v ramp_vbias_high_v} {
        if {[dict exists $ramps $name] && [string is double -strict [dict get $ramps $name]]} { lappend names $name }
    }
    list $status $names $message
} -result {0 {ramp_lv_worst_v ramp_vbias_low_v ramp_vbias_high_v} {}}

test stress-ramps-devices {the power-up table holds the devices of both cells} -body {
    set cells {}
    foreach line [split [read_text [file join $work ramps stress_table.txt]] \n] {
        if {[regexp {^(plest_\w+)/} $line -> cell]} { dict set cells $cell 1 }
    }
    lsort [dict keys $cells]
} -result {plest_lsup24_1 plest_tapladder_1}

test stress-ramps-bias {VBIAS stays between the rails once VDD is up} -body {
    set low [dict get $ramps ramp_vbias_low_v]
    set high [dict get $ramps ramp_vbias_high_v]
    list [expr {$low >= 0.0 && $low <= $high}] [expr {$high <= 2.4}]
} -result {1 1}


# run the isolation cell's schematic, each input switching in turn
set isolation_cdl [file join $root cells plest_isolo_1 plest_isolo_1.cdl]
puts "stress: simulating the plest_isolo_1 schematic at tt, 25 C, from A and from ISO"
set started [clock milliseconds]
lassign [run_bench isolation [file join $root build extracted plest_isolo_1.spice] [list -netlist $isolation_cdl]] \
    isolation_status isolation_output isolation_message
puts "stress: bench took [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
set isolation [printed $isolation_output]
puts "stress: bench printed [join [lmap {name value} $isolation {string cat $name { } $value}] {, }]"

test stress-isolation {the isolation cell gives its hv figures and no lv figure} -body {
    list $isolation_status [dict keys $isolation] $isolation_message
} -result {0 {hv_gate_v hv_ds_v junction_v hv_short_over} {}}

test stress-isolation-cases {the bench ran five cases from each input, and the table names the input in each case} -body {
    set cases {}
    foreach line [split [read_text [file join $work isolation stress_table.txt]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "plest_isolo_1/MPY" && [lindex $words 4] eq "gs"} { lappend cases [lindex $words 5] }
    }
    list [lsort $cases] [regexp -line {^stress: 10 cases in } $isolation_output]
} -result {{A:18.6ps_1fF A:18.6ps_300fF A:2.5ns_1fF A:2.5ns_300fF A:50ps_10fF ISO:18.6ps_1fF ISO:18.6ps_300fF ISO:2.5ns_1fF ISO:2.5ns_300fF ISO:50ps_10fF} 1}

test stress-isolation-decks {each deck switches its own input and holds the other at its level} -body {
    set result {}
    foreach name {stress_a_50ps_10fF stress_iso_2.5ns_300fF} {
        set lines [split [read_text [file join $work isolation $name.sp]] \n]
        lappend result [lsearch -all -inline -regexp $lines {^(VHOLD|VINPUT|VVDD)}]
    }
    set result
} -result {{{VVDD vdd 0 3.30} {VVDDL vddl 0 1.20} {VHOLD_ISO iso 0 0} {VINPUT a 0 dc 0 pwl(0 0 1e-10 0 1.83333e-10 3.3 5.05833e-08 3.3 5.06667e-08 0)}} {{VVDD vdd 0 3.30} {VVDDL vddl 0 1.20} {VHOLD_A a 0 3.30} {VINPUT iso 0 dc 0 pwl(0 0 1e-10 0 4.26667e-09 3.3 6.62667e-08 3.3 7.04333e-08 0)}}}

test stress-isolation-table {the table has a row for every device, pair and case of both inputs} -body {
    set rows 0
    foreach line [split [read_text [file join $work isolation stress_table.txt]] \n] {
        if {[string match plest_isolo_1/* $line]} { incr rows }
    }
    set rows
} -result [expr {8 * 6 * 10}]

test stress-isolation-worst {the printed hv gate figure is the worst gate pair of the table over both inputs} -body {
    set worst 0.0
    foreach line [split [read_text [file join $work isolation stress_table.txt]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match plest_isolo_1/* [lindex $words 0]] && [lindex $words 4] in {gs gd gb}} {
            set worst [expr {max($worst, [lindex $words 6])}]
        }
    }
    expr {abs($worst - [dict get $isolation hv_gate_v]) < 1e-4}
} -result 1

# hold ISO high while A switches, as a wrong cell table would, and run the first case
set wrong [file join $work isolation_wrong]
set pdk [file join $env(PDK_ROOT) ihp-sg13g2]
set wrong_header [results::prepare $wrong typ $pdk]
lassign [stress::load $isolation_cdl] wrong_cell wrong_ports wrong_devices wrong_copy
bench::write_text [file join $wrong stress_cell.spice] $wrong_copy
set wrong_connection [stress::connect plest_isolo_1 $wrong_ports]
dict set wrong_connection roles iso {input SIGNOFF_VDDH high}
set wrong_devices [stress::attach $wrong_devices xdut $wrong_cell $wrong_ports [dict get $wrong_connection nodes]]
set saved_cases $stress::cases
set stress::cases [lrange $saved_cases 0 2]
set saved_pdk [array get env PDK]
set env(PDK) ihp-sg13g2
puts "stress: simulating plest_isolo_1 with ISO held high while A switches"
set wrong_status [catch {stress::transients $wrong $wrong_header plest_isolo_1 $wrong_connection \
    {a 3.30 iso 3.30 vdd 3.30 vddl 1.20} $wrong_devices} wrong_message]
unset env(PDK)
array set env $saved_pdk
set stress::cases $saved_cases

test stress-isolation-held-wrong {ISO held high stops the output, and the case fails} -body {
    list $wrong_status $wrong_message
} -result {1 {output of case A:50ps_10fF sits at 0.000 V before the second edge and 0.000 V at the end, not at opposite rails of 0 and 3.3 V, so a held input blocks it}}

# apply the bias fault to a copy of the ladder cell's sources and simulate its schematic
set faulted [file join $work fault_tree]
file delete -force $faulted
file mkdir [file join $faulted cells plest_lsup24_1]
foreach name {plest_lsup24_1.cdl plest_lsup24_1.tcl} {
    file copy [file join $root cells plest_lsup24_1 $name] [file join $faulted cells plest_lsup24_1 $name]
}
puts "stress: applying tests/faults/bias_to_vss.patch to a copy"
set patched [catch {exec patch -p1 -d $faulted -i [file join $root tests faults bias_to_vss.patch]} patch_output]
puts "stress: simulating the faulted plest_lsup24_1 schematic at tt, 25 C"
lassign [run_bench fault [file join $faulted cells plest_lsup24_1 plest_lsup24_1.cdl]] fault_status fault_output fault_message
set fault_figures [printed $fault_output]

test stress-fault-patch {the bias fault applies to the cell's sources} -body {
    list $patched [regexp -all {(?m)^M\S* (\S+ ){0,3}VBIAS } [read_text [file join $faulted cells plest_lsup24_1 plest_lsup24_1.cdl]]]
} -result {0 0}

test stress-fault-figures {the faulted cell gives figures, and its worst device is over 1.65 V} -body {
    list $fault_status [dict exists $fault_figures lv_worst_v] \
        [expr {[dict exists $fault_figures lv_worst_v] && [dict get $fault_figures lv_worst_v] > 1.65}] $fault_message
} -result {0 1 1 {}}

cleanupTests
