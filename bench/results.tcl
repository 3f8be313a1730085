# Comparison table of the delay bench

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] delay.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char config.tcl]

namespace eval results {
    namespace import ::bench::*
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Printed corners and their titles; the values come from the configurations
    variable titles {typ Typical slow Slow}
    variable configurations [lmap library {core ladder high} {file join $root signoff plest_$library.toml}]
    variable corners {}
    variable names {rise_ps fall_ps distortion_ps}
    variable supply_names {leakage_%s_low_pa leakage_%s_high_pa energy_%s_rise_fj energy_%s_fall_fj}

    # What each supply of the delay bench is, by its corner variable and share
    variable supply_kinds {
        {SIGNOFF_VDD 1} core
        {SIGNOFF_VDDH 1} {3.3 V periphery}
        {SIGNOFF_VDD24 1} {2.4 V ladder}
        {SIGNOFF_VDD24 0.5} {ladder bias}
    }
    variable seed 1

    # filled by the worker pool
    variable running 0
    variable finished {}
    variable failures {}
}

proc results::fail {message} {
    puts stderr "results: $message"
    exit 1
}

proc results::options {arguments} {
    variable root
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        results::fail "PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]
    set result [dict create \
        -cells {plest_lsdn12_1 plest_lsup24_1 plest_isolo_1 plest_lsup33_1} \
        -kit {sg13g2_inv_1 sg13g2_buf_1 sg13g2_buf_4} \
        -extracted [file join $root build extracted] \
        -work [file join $root build results] \
        -bench [file join $root bench delay.tcl] \
        -lef [list [file join $root lef plest_core.lef] [file join $root lef plest_ladder.lef] \
            [file join $root lef plest_high.lef]] \
        -kit_lef [file join $kit libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef] \
        -pdk $kit \
        -output [file join $root doc results.md] \
        -run "tclsh bench/results.tcl" \
        -configurations $results::configurations \
        -workers 0]
    if {[llength $arguments] % 2} { error "options come in pairs: $arguments" }
    foreach {option value} $arguments {
        if {![dict exists $result $option]} { error "unknown option $option" }
        dict set result $option $value
    }
    return $result
}

# Return the area of CELL from the SIZE of its macro in the LEF text.
proc results::area {text cell} {
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "MACRO"} {
            set inside [expr {[lindex $words 1] eq $cell}]
        } elseif {$inside && [lindex $words 0] eq "SIZE"} {
            lassign $words -> width by height end
            if {$by ne "BY" || $end ne ";" || [llength $words] != 5
                    || ![regexp $bench::number $width] || ![regexp $bench::number $height]
                    || $width <= 0 || $height <= 0} {
                error "macro $cell has a garbled SIZE line: '[string trim $line]'"
            }
            return [expr {$width * $height}]
        } elseif {$inside && $words eq [list END $cell]} {
            break
        }
    }
    error "no SIZE for macro $cell in the LEF"
}

# Read the figures of a cell with the given supplies from a bench's output.
proc results::collect {output supplies} {
    variable names
    variable supply_names
    set found {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (.*)$} $line -> name value]} continue
        if {![regexp $bench::number $value]} {
            error "figure $name is not a number: '$value'"
        }
        dict set found $name $value
    }
    set needed $names
    foreach supply $supplies {
        foreach pattern $supply_names {
            lappend needed [format $pattern [string tolower $supply] [string tolower $supply]]
        }
    }
    foreach name $needed {
        if {![dict exists $found $name]} { error "figure $name is missing from the bench output" }
    }
    return $found
}

# Return the area of CELL from the first of the LEF texts that holds it.
proc results::find_area {texts cell} {
    foreach {path text} $texts {
        if {![catch {area $text $cell} area]} { return $area }
        if {![string match "no SIZE for macro*" $area]} { error "$path: $area" }
    }
    error "no SIZE for macro $cell in [join [dict keys $texts] {, }]"
}

# Name the kind of a supply of the delay bench. A supply that only passes
# through the cell is named apart, because the cell draws nothing from it.
proc results::supply_kind {supply} {
    variable supply_kinds
    set key [list [dict get $supply variable] [dict get $supply share]]
    dict for {known kind} $supply_kinds {
        if {[lindex $known 0] eq [lindex $key 0] && [lindex $known 1] == [lindex $key 1]} {
            if {[dict exists $supply through] && [dict get $supply through]} { return "$kind track, unused" }
            if {[dict exists $supply gate] && [dict get $supply gate]} { return "$kind, gates only" }
            return $kind
        }
    }
    error "no name for a supply at [dict get $supply share] of [dict get $supply variable]"
}

# Read the printed corners from the configurations. A corner that two of
# them give with different values fails, because the page has one table for
# each corner.
proc results::load_corners {paths} {
    variable titles
    set seen {}
    foreach path $paths {
        dict for {name entry} [char::read_corners $path] {
            set values [dict create process [dict get $entry process] temp [dict get $entry temp] \
                vdd [dict get $entry vdd]]
            set values [dict merge $values [dict get $entry params]]
            if {![dict exists $seen $name]} {
                dict set seen $name [list $path $values]
                continue
            }
            lassign [dict get $seen $name] first known
            set differences {}
            foreach key [lsort -unique [concat [dict keys $known] [dict keys $values]]] {
                set one [expr {[dict exists $known $key] ? [dict get $known $key] : "none"}]
                set other [expr {[dict exists $values $key] ? [dict get $values $key] : "none"}]
                if {[string is double -strict $one] && [string is double -strict $other]
                        ? $one != $other : $one ne $other} {
                    lappend differences "$key $one against $other"
                }
            }
            if {[llength $differences]} {
                error "corner $name differs between $first and $path: [join $differences {, }]"
            }
        }
    }
    set result {}
    dict for {corner title} $titles {
        if {![dict exists $seen $corner]} { error "no configuration has the corner $corner" }
        dict set result $corner [dict merge [lindex [dict get $seen $corner] 1] [dict create name $title]]
    }
    return $result
}

# Return the printed corners, read from the configurations on first use.
proc results::corner_table {} {
    variable corners
    variable configurations
    if {![dict size $corners]} { set corners [load_corners $configurations] }
    return $corners
}

# Return the value of a corner variable at a corner.
proc results::corner_value {corner variable} {
    set corners [corner_table]
    set key [string tolower [regsub {^SIGNOFF_} $variable {}]]
    if {![dict exists $corners $corner $key]} { error "corner $corner has no $variable" }
    return [dict get $corners $corner $key]
}

# Write the corner's header and the kit's .spiceinit into the run folder.
proc results::prepare {folder corner pdk} {
    set corners [corner_table]
    if {![dict exists $corners $corner]} { error "unknown corner $corner" }
    file delete -force $folder
    file mkdir $folder
    set models [file join $pdk libs.tech ngspice models]
    set process [dict get $corners $corner process]
    set lines [list "* $corner, written by bench/results.tcl"]
    foreach library {cornerMOSlv.lib cornerMOShv.lib} {
        set path [file join $models $library]
        if {![file exists $path]} { error "missing model file $path" }
        lappend lines ".lib \"$path\" mos_$process"
    }
    lappend lines ".temp [dict get $corners $corner temp]" ""
    write_text [file join $folder header.spice] [join $lines \n]
    set init [file join $pdk libs.tech ngspice .spiceinit]
    if {![file exists $init]} { error "missing $init" }
    file copy $init [file join $folder .spiceinit]
    return [file join $folder header.spice]
}

# Return the environment that signoff would give the bench for CELL at CORNER.
proc results::environment {cell corner netlist folder header pdk} {
    variable seed
    set corners [corner_table]
    if {![dict exists $corners $corner]} { error "unknown corner $corner" }
    set values [dict get $corners $corner]
    return [dict create \
        SIGNOFF_DIR $folder SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist \
        SIGNOFF_CORNER $corner SIGNOFF_PROCESS [dict get $values process] \
        SIGNOFF_VDD [dict get $values vdd] SIGNOFF_TEMP [dict get $values temp] \
        SIGNOFF_SEED $seed SIGNOFF_VDDH [dict get $values vddh] \
        SIGNOFF_VDD24 [dict get $values vdd24] SIGNOFF_VBIAS [dict get $values vbias] \
        PDK_ROOT [file dirname $pdk] PDK [file tail $pdk]]
}

# Return the table rows of a cell as {label arguments}: one row, or one for
# each input of a cell with several, named after the input that switches.
proc results::rows {cell setup} {
    if {![dict exists $setup inputs] || [dict size [dict get $setup inputs]] < 2} {
        return [list $cell {}]
    }
    set result {}
    foreach input [dict keys [dict get $setup inputs]] {
        lappend result "$cell from $input" [list -input $input]
    }
    return $result
}

proc results::launch {bench job} {
    variable running
    global env
    foreach {key value} [dict get $job environment] { set env($key) $value }
    set channel [open |[list [info nameofexecutable] $bench {*}[dict get $job arguments] 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list results::receive $channel [dict get $job key] [dict get $job supplies] ""]
    incr running
    puts "results: [join [dict get $job key] { at }] started"
}

proc results::receive {channel key supplies output} {
    variable running
    variable finished
    variable failures
    append output [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list results::receive $channel $key $supplies $output]
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    incr running -1
    set output [string trimright $output]
    if {$status} {
        set last [lindex [split $output \n] end]
        dict set failures $key "the bench failed: [expr {$last eq {} ? $message : $last}]"
    } elseif {[catch {collect $output $supplies} figures]} {
        dict set failures $key $figures
    } else {
        dict set finished $key $figures
        puts [format "results: %s done, rise %s ps, fall %s ps" [join $key { at }] \
            [dict get $figures rise_ps] [dict get $figures fall_ps]]
    }
}

# Run every job with at most WORKERS benches at a time.
proc results::pool {bench jobs workers} {
    variable running
    variable finished
    variable failures
    set running 0
    set finished {}
    set failures {}
    set waiting $jobs
    while {[llength $waiting] || $running} {
        while {[llength $waiting] && $running < $workers} {
            launch $bench [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
        }
        vwait results::running
    }
    if {[dict size $failures]} {
        set lines {}
        foreach job $jobs {
            set key [dict get $job key]
            if {[dict exists $failures $key]} { lappend lines "[join $key { at }]: [dict get $failures $key]" }
        }
        error [join $lines \n]
    }
    return $finished
}

# Format a current in pA with about three significant digits, never as zero.
proc results::current {value} {
    set size [expr {abs($value)}]
    if {$size >= 100} { return [format %.0f $value] }
    if {$size >= 10} { return [format %.1f $value] }
    if {$size >= 1} { return [format %.2f $value] }
    return [format %.3g $value]
}

# Join names as in a sentence: A, B and C.
proc results::series {names} {
    if {[llength $names] < 2} { return [join $names] }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# Name the supplies that only pass through a cell, as in "VDDL of CELL".
proc results::through_supplies {cells setups} {
    set result {}
    foreach cell $cells {
        dict for {port supply} [dict get $setups $cell supplies] {
            if {[dict exists $supply through] && [dict get $supply through]} { lappend result "$port of $cell" }
        }
    }
    return $result
}

proc results::document {cells kit areas figures setups run date} {
    set corners [corner_table]

    # sentences on the isolation cell and on supplies that pass through
    set isolation ""
    if {"plest_isolo_1" in $cells} {
        set isolation " plest_isolo_1 runs on the 3.3 V periphery supply with both inputs swinging to it, and has a row for each input: from A, with ISO held at 0 V, and from ISO, with A held at the periphery level, where the output falls as ISO rises. Its leakage is taken with the input of the row low or high and the other input held."
    }
    if {"plest_lsup33_1" in $cells} {
        append isolation " plest_lsup33_1 runs on the 3.3 V periphery supply (VDD) with its input swinging to the core supply (VDDL), whose only load in the cell is one gate, so its leakage reads zero or near it."
    }
    set through [through_supplies $cells $setups]
    set tracks ""
    if {[llength $through]} {
        set tracks " A supply named as a track only passes through its cell ([series $through]), so its figures are printed as simulated: its leakage is zero or at the simulator's floor, and its energy is what the track's coupling to the cell's nets draws."
    }
    set lines [list \
        "<!-- Generated by bench/results.tcl with `$run` on $date; do not edit. -->" \
        "" \
        "# Delay, energy and leakage beside the kit's cells" \
        "" \
        "This page compares the PLEST cells that have a data input ([series $cells]) with the kit's [series $kit], so that you can see what a level shifter costs against a plain inverter or buffer. Every figure below comes from one run of the same delay bench on each cell's extracted netlist, kit cells included, and was written by bench/results.tcl with `$run` on $date." \
        "" \
        "## Measurement" \
        "" \
        "bench/delay.tcl drives input A with a straight ramp whose 20% to 80% time is 50 ps, first rising and then falling, and loads the output with 10 fF. Each cell runs on its own supplies. The kit's cells run on the core supply, plest_lsdn12_1 runs on the core supply with its input swinging to the 3.3 V periphery supply, and plest_lsup24_1 runs on the 2.4 V ladder supply (VDD) and the ladder bias (VBIAS, half of VDD) with its input swinging to the core supply.$isolation A delay runs from 50% of the input swing to 50% of the output's VDD. Rise and fall name the output's edge, so the rise of an inverter follows its falling input. Distortion is the rise delay minus the fall delay, which is the duty-cycle distortion that the cell adds to a clock, and it is negative where the output falls later than it rises." \
        "" \
        "Energy and leakage are given for each supply pin on its own row. The energy of an output edge is the charge that the supply delivers from the input edge that causes it to the next input edge, times the supply's voltage, less the supply's leakage over that time. It includes the charge of the 10 fF load, which comes from VDD on a rising output. Leakage is the current that the supply delivers in a DC operating point with the input held low or high. VBIAS sits between the ladder's two halves, so it may sink current, which shows as a negative figure.$tracks" \
        "" \
        "The netlists are the ones that `signoff extract` writes to build/extracted, simulated with the kit's cornerMOSlv.lib and cornerMOShv.lib. The areas are the SIZE of each macro in the PLEST LEF files and in the kit's sg13g2_stdcell.lef." \
        ""]
    dict for {corner values} $corners {
        dict with values {}
        lappend lines "## $name corner" "" \
            "The $corner corner uses the $process models at $temp C, with the core supply at [format %.2f $vdd] V, the 3.3 V periphery supply at [format %.2f $vddh] V, the ladder supply at [format %.2f $vdd24] V and the ladder bias at [format %.2f [expr {$vdd24 / 2.0}]] V." "" \
            "| Cell | Area (um\u00b2) | Input high (V) | Output high (V) | Rise (ps) | Fall (ps) | Distortion (ps) |" \
            "| --- | ---: | ---: | ---: | ---: | ---: | ---: |"
        foreach cell [concat $cells $kit] {
            set setup [dict get $setups $cell]
            set output [dict get $setup supplies VDD]
            foreach {label arguments} [rows $cell $setup] {
                set figure [dict get $figures [list $label $corner]]
                lappend lines [format "| %s | %s | %s | %s | %s | %s | %s |" $label \
                    [format %.2f [dict get $areas $cell]] \
                    [format %.2f [corner_value $corner [dict get $setup input]]] \
                    [format %.2f [expr {[corner_value $corner [dict get $output variable]] * [dict get $output share]}]] \
                    [format %.1f [dict get $figure rise_ps]] [format %.1f [dict get $figure fall_ps]] \
                    [format %.1f [dict get $figure distortion_ps]]]
            }
        }
        lappend lines "" \
            "| Cell | Supply | Voltage (V) | Energy, output rise (fJ) | Energy, output fall (fJ) | Leakage, input low (pA) | Leakage, input high (pA) |" \
            "| --- | --- | ---: | ---: | ---: | ---: | ---: |"
        foreach cell [concat $cells $kit] {
            foreach {label arguments} [rows $cell [dict get $setups $cell]] {
                set figure [dict get $figures [list $label $corner]]
                dict for {port supply} [dict get $setups $cell supplies] {
                    set key [string tolower $port]
                    lappend lines [format "| %s | %s | %s | %s | %s | %s | %s |" $label \
                        "$port ([supply_kind $supply])" \
                        [format %.2f [expr {[corner_value $corner [dict get $supply variable]] * [dict get $supply share]}]] \
                        [format %.2f [dict get $figure energy_${key}_rise_fj]] [format %.2f [dict get $figure energy_${key}_fall_fj]] \
                        [current [dict get $figure leakage_${key}_low_pa]] [current [dict get $figure leakage_${key}_high_pa]]]
                }
            }
        }
        lappend lines ""
    }
    lappend lines "## Regenerating this page" "" \
        "Run `make cells liberty` first, so that the extracted netlists of the PLEST cells exist. `make -f bench/bench.mk results` then extracts the kit's cells with `signoff extract`, runs the bench on every cell at both corners with one ngspice process per worker, and rewrites this page. The run folders stay in build/results, each with its deck and ngspice log." ""
    return [join $lines \n]
}

proc results::main {arguments} {
    variable corners
    variable root
    set options [options $arguments]
    dict with options {}
    set corners [load_corners ${-configurations}]
    set bench [file normalize ${-bench}]
    set cells ${-cells}
    set kit ${-kit}

    # read the areas
    set areas {}
    foreach {cells_of lefs} [list $cells ${-lef} $kit [list ${-kit_lef}]] {
        set texts {}
        foreach lef $lefs { dict set texts $lef [read_text $lef] }
        foreach cell $cells_of {
            dict set areas $cell [find_area $texts $cell]
        }
    }

    # prepare a run folder for each cell and corner
    set setups {}
    set jobs {}
    foreach cell [concat $cells $kit] {
        set netlist [file normalize [file join ${-extracted} $cell.spice]]
        if {![file readable $netlist]} { error "missing extracted netlist $netlist" }
        dict set setups $cell [delay::setup $cell]
        foreach {label arguments} [rows $cell [dict get $setups $cell]] {
            foreach corner [dict keys $corners] {
                set folder [file normalize [file join ${-work} [string map {" " _} $label]_$corner]]
                set header [prepare $folder $corner ${-pdk}]
                lappend jobs [dict create key [list $label $corner] arguments $arguments \
                    supplies [dict keys [dict get $setups $cell supplies]] \
                    environment [environment $cell $corner $netlist $folder $header ${-pdk}]]
            }
        }
    }

    # run the benches
    global env
    unset -nocomplain env(SPICE_USERINIT_DIR)
    set workers ${-workers}
    if {$workers <= 0} { set workers [exec nproc] }
    set workers [expr {min($workers, [llength $jobs])}]
    puts "results: [llength $jobs] runs on $workers workers"
    set figures [pool $bench $jobs $workers]

    # write the page
    set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set text [document $cells $kit $areas $figures $setups ${-run} $date]
    write_text ${-output} $text utf-8
    puts "results: wrote ${-output}"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {results::main $argv} message]} {
        results::fail $message
    }
}
