# Characteriser tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
foreach part {characterise liberty verilog libcheck} {
    source [file join $root char $part.tcl]
}
file mkdir [file join $root build char tests]
configure -tmpdir [file join $root build char tests] -verbose {body pass error}

# Name a test case file
proc casePath {name} {
    return [file join $::cases $name]
}

# Read a file
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write a copy of a case with one unique piece of text replaced
proc mutated {case file old new} {
    set text [slurp [casePath $case]]
    set count 0
    set start 0
    while {[set found [string first $old $text $start]] >= 0} {
        incr count
        set start [expr {$found + 1}]
    }
    if {$count != 1} {
        error "'$old' occurs $count times in $case"
    }
    return [makeFile [string map [list $old $new] $text] $file]
}

# Describe the two edges of the waveform cases
proc caseEdges {} {
    set common [dict create inputColumn v(a) inputLow 0 inputHigh 3.3 inputSource i(v_a) \
        outputColumn v(y) outputLow 0 outputHigh 1.2 supplies {i(v_vdd) 1.2}]
    return [list \
        [dict merge $common {from 1e-10 to 1e-9 inputEdge rise direction rise}] \
        [dict merge $common {from 1e-9 to 2e-9 inputEdge fall direction fall}]]
}

# Build an arc job around a run folder of the cases
proc caseJob {folder attempt} {
    return [dict create label "test $folder" folder [casePath $folder] \
        columns {v(a) v(y) i(v_vdd) i(v_a)} stop 2e-9 edges [caseEdges] \
        attempt $attempt window 1e-9 base [file join $::root build char tests runs] \
        corner typ cell plest_lsdn12_1 arc [lindex [char::arcs plest_lsdn12_1] 0] side {} \
        row 0 column 0 netlist [casePath char_lsdn12.spice]]
}

# Measure one edge of a case waveform
proc caseEdge {folder index} {
    set wave [char::readWave [casePath $folder/wave.txt] {v(a) v(y) i(v_vdd) i(v_a)}]
    return [char::measureEdge $wave [lindex [caseEdges] $index]]
}

# Compare numbers within a relative tolerance
proc near {a b {tolerance 1e-9}} {
    return [expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-30)}]
}

# Add a cell with a side input, for the duration of one test
proc withIsolationCell {script} {
    set saved $char::cells
    dict set char::cells test_iso_1 {
        row core kind logic
        pins {
            A {direction input power VDD ground VSS}
            ISO {direction input power VDD ground VSS}
            Y {direction output power VDD ground VSS function A&!ISO}
        }
    }
    set code [catch {uplevel 1 $script} result options]
    set char::cells $saved
    return -options $options $result
}

# Write the ladder case's Liberty once, into the temporary folder
proc ladderLibrary {} {
    set path [file join [temporaryDirectory] ladder lib plest_ladder_typ_1p20V_25C.lib]
    if {![file exists $path]} {
        file mkdir [file join [temporaryDirectory] ladder results]
        file copy -force [casePath char_results_ladder_typ.tcl] [file join [temporaryDirectory] ladder results ladder_typ.tcl]
        char::writeLiberty ladder typ [file join [temporaryDirectory] ladder results] [casePath char_ladder.lef] \
            [file join [temporaryDirectory] ladder lib]
    }
    return $path
}

# Write a copy of the ladder Liberty with one unique piece of text replaced
proc mutatedLadder {file old new} {
    set text [slurp [ladderLibrary]]
    set count [expr {[llength [split [string map [list $old \x01] $text] \x01]] - 1}]
    if {$count != 1} {
        error "'$old' occurs $count times in the ladder Liberty"
    }
    return [makeFile [string map [list $old $new] $text] $file]
}

# Cut the text from the first marker up to, not including, the next one
proc cutBetween {text start end} {
    set first [string first $start $text]
    set last [string first $end $text [expr {$first + 1}]]
    if {$first < 0 || $last < 0} {
        error "no text between '$start' and '$end'"
    }
    return [string replace $text $first [expr {$last - 1}]]
}

puts "logic and the cell table"

test char-logic-1 {a function evaluates over every vector} -body {
    lmap vector [char::vectors {A ISO}] {char::evaluate A&!ISO $vector}
} -result {0 0 1 0}

test char-logic-2 {a function that names no input fails} -body {
    char::evaluate A&B {A 1}
} -returnCodes error -match glob -result {*names 'B', which is no input}

test char-logic-3 {a function with an unsupported token fails} -body {
    char::functionExpr "A'" {A}
} -returnCodes error -match glob -result {*unsupported token*}

test char-logic-4 {the down-shifter has one positive arc with no side input} -body {
    char::arcs plest_lsdn12_1
} -result {{input A output Y sense positive_unate states {{}}}}

test char-logic-5 {a side input gives the states that let the arc through} -body {
    withIsolationCell {char::arcs test_iso_1}
} -result {{input A output Y sense positive_unate states {{ISO 0}}} {input ISO output Y sense negative_unate states {{A 1}}}}

test char-logic-6 {a vector reads as a Liberty condition} -body {
    char::when {A 1 ISO 0}
} -result {A&!ISO}

test char-logic-7 {ties and fillers have no arcs, and ties are constant} -body {
    list [char::arcs plest_tiehi_1] [char::arcs plest_fill_1] [char::isConstant 1] [char::isConstant A]
} -result {{} {} 1 0}

test char-logic-8 {a level input swings to its parameter, others to their supply} -body {
    list [char::pinLevels plest_lsdn12_1 A slow] [char::pinLevels plest_lsdn12_1 Y slow]
} -result {{0 3.00} {0 1.08}}

test char-logic-9 {a supply that the row does not carry fails} -body {
    set saved $char::cells
    dict set char::cells plest_fill_1 supplies {VDD VDDL VSS}
    set code [catch {char::supplies plest_fill_1} message]
    set char::cells $saved
    list $code $message
} -result {1 {cell 'plest_fill_1' names supply 'VDDL' that a core row does not carry}}

test char-logic-10 {a ladder input swings to the core supply, its output to the ladder's VDD} -body {
    list [char::pinLevels plest_lsup24_1 A typ] [char::pinLevels plest_lsup24_1 Y slow] \
        [char::powerPins plest_lsup24_1] [char::levelVoltage plest_lsup24_1 A] [char::rowCells ladder]
} -result {{0 1.20} {0 2.16} {VDD VBIAS} VDDL {plest_lsup24_1 plest_tapladder_1 plest_fillladder_1 plest_fillladder_2 plest_fillladder_4}}

test char-logic-11 {a level pin without a voltage name fails} -body {
    set saved $char::cells
    dict unset char::cells plest_lsup24_1 pins A voltage
    set code [catch {char::levelVoltage plest_lsup24_1 A} message]
    set char::cells $saved
    list $code $message
} -result {1 {level pin A of plest_lsup24_1 names no voltage for its level vdd}}

test char-voltage-1 {the ladder's voltage map holds its supplies and the input's core supply} -body {
    list [char::voltageNames ladder [char::rowCells ladder] typ] [char::voltageNames ladder [char::rowCells ladder] slow]
} -result {{VDD 2.40 VBIAS 1.20 VSS 0 VDDL 1.20} {VDD 2.16 VBIAS 1.08 VSS 0 VDDL 1.08}}

test char-voltage-2 {a level voltage named after a supply of the row fails} -body {
    set saved $char::cells
    dict set char::cells plest_lsup24_1 pins A voltage VDD
    set code [catch {char::voltageNames ladder [char::rowCells ladder] typ} message]
    set char::cells $saved
    list $code $message
} -result {1 {level voltage VDD of plest_lsup24_1 pin A has the name of a ladder supply}}

test char-voltage-3 {one voltage name at two levels fails} -body {
    set saved $char::cells
    dict set char::cells plest_lsup24_1 pins A voltage VDDH
    set code [catch {char::voltageNames ladder {plest_lsdn12_1 plest_lsup24_1} typ} message]
    set char::cells $saved
    list $code $message
} -result {1 {level voltage VDDH is at 3.30 V and at 1.20 V}}

puts "ngspice results"

test char-wave-1 {a result reads into its columns} -body {
    set wave [char::readWave [casePath char_run_good/wave.txt] {v(a) v(y) i(v_vdd) i(v_a)}]
    list [dict keys $wave] [llength [dict get $wave time]] [lindex [dict get $wave v(y)] 4]
} -result {{time v(a) v(y) i(v_vdd) i(v_a)} 12 1.20000000e+00}

test char-wave-2 {a missing result fails with its path} -body {
    char::readWave [casePath char_run_missing/wave.txt] {v(a) v(y) i(v_vdd) i(v_a)}
} -returnCodes error -match glob -result {missing ngspice result */char_run_missing/wave.txt}

test char-wave-3 {a garbled number fails with its line} -body {
    char::readWave [casePath char_run_garbled/wave.txt] {v(a) v(y) i(v_vdd) i(v_a)}
} -returnCodes error -match glob -result {garbled ngspice result *line 11: '6.0000x000e-01' is no number}

test char-wave-4 {a result with other columns fails} -body {
    char::readWave [casePath char_run_columns/wave.txt] {v(a) v(y) i(v_vdd) i(v_a)}
} -returnCodes error -match glob -result {garbled ngspice result *columns 'time v(a) v(y) i(v_vdd)', expected 'time v(a) v(y) i(v_vdd) i(v_a)'}

test char-wave-5 {a result with a header only fails} -body {
    char::readWave [makeFile " time v(y)" header_only.txt] {v(y)}
} -returnCodes error -match glob -result {garbled ngspice result *: no data rows}

test char-wave-6 {a result whose time runs backwards fails} -body {
    char::readWave [makeFile " time v(y)\n 2e-9 0\n 1e-9 0" backwards.txt] {v(y)}
} -returnCodes error -match glob -result {garbled ngspice result *line 3: time runs backwards}

test char-wave-7 {a short row fails} -body {
    char::readWave [makeFile " time v(y) i(v_a)\n 0 0 0\n 1e-9 0" short_row.txt] {v(y) i(v_a)}
} -returnCodes error -match glob -result {garbled ngspice result *line 3: ' 1e-9 0'}

puts "windows and limits"

test char-stop-1 {a run that stopped early fails} -body {
    set wave [char::readWave [casePath char_run_truncated/wave.txt] {v(a) v(y) i(v_vdd) i(v_a)}]
    char::checkStop $wave 2e-9
} -returnCodes error -result {simulation stopped at 1.4e-09 s of 2e-09 s}

test char-stop-2 {a stop within rounding passes, one just past fails} -body {
    set wave [char::readWave [casePath char_run_good/wave.txt] {v(a) v(y) i(v_vdd) i(v_a)}]
    list [catch {char::checkStop $wave [expr {2e-9 * (1 + 0.9e-6)}]}] \
        [catch {char::checkStop $wave [expr {2e-9 * (1 + 1.1e-6)}]}]
} -result {0 1}

test char-window-1 {a value just past the simulated window fails} -body {
    set wave [char::readWave [casePath char_run_good/wave.txt] {v(a) v(y) i(v_vdd) i(v_a)}]
    set times [dict get $wave time]
    list [char::valueAt $times [dict get $wave v(y)] 2e-9] \
        [catch {char::valueAt $times [dict get $wave v(y)] 2.001e-9} message] $message
} -result {0.0 1 {time 2.001e-09 s is outside the simulated window 0 to 2e-09 s}}

test char-window-2 {an edge whose window ends past the simulation fails} -body {
    set wave [char::readWave [casePath char_run_good/wave.txt] {v(a) v(y) i(v_vdd) i(v_a)}]
    char::measureEdge $wave [dict replace [lindex [caseEdges] 1] to 2.001e-9]
} -returnCodes error -match glob -result {*outside the simulated window*}

test char-crossing-1 {the last crossing in the window counts} -body {
    set wave [char::readWave [casePath char_run_glitch/wave.txt] {v(a) v(y) i(v_vdd) i(v_a)}]
    format %.4e [char::crossing [dict get $wave time] [dict get $wave v(y)] 0.6 rise 1e-10 1e-9]
} -result {6.3333e-10}

test char-crossing-2 {a level that is never reached gives no crossing} -body {
    set wave [char::readWave [casePath char_run_good/wave.txt] {v(a) v(y) i(v_vdd) i(v_a)}]
    char::crossing [dict get $wave time] [dict get $wave v(y)] 1.3 rise 0 2e-9
} -result {}

test char-integral-1 {a current integrates over the window} -body {
    set wave [char::readWave [casePath char_run_good/wave.txt] {v(a) v(y) i(v_vdd) i(v_a)}]
    near [char::integral [dict get $wave time] [dict get $wave i(v_vdd)] 1e-10 1e-9] -5e-15
} -result 1

puts "edge measurements"

test char-edge-1 {a rising edge gives delay, slew and charges} -body {
    set edge [caseEdge char_run_good 0]
    list [dict get $edge status] [near [dict get $edge delay] 2.5e-10] [near [dict get $edge slew] 1.2e-10] \
        [near [dict get $edge charges i(v_vdd)] 5e-15] [near [dict get $edge inputCharge] 1.5e-15] \
        [near [dict get $edge outputStep] 1.2] [near [dict get $edge duration] 9e-10]
} -result {ok 1 1 1 1 1 1}

test char-edge-2 {a falling edge gives delay, slew and charges} -body {
    set edge [caseEdge char_run_good 1]
    list [dict get $edge status] [near [dict get $edge delay] 3.5e-10] [near [dict get $edge slew] 2.4e-10] \
        [near [dict get $edge charges i(v_vdd)] 4e-16] [near [dict get $edge inputCharge] -5e-16] \
        [near [dict get $edge outputStep] -1.2]
} -result {ok 1 1 1 1 1}

test char-edge-3 {an output 1% short of its rail is short, just inside is settled} -body {
    list [dict get [caseEdge char_run_unsettled 1] status] [dict get [caseEdge char_run_settling 1] status]
} -result {short ok}

test char-edge-4 {an output 10% off its old level is broken, just inside is not} -body {
    list [dict get [caseEdge char_run_offset 0] status] [dict get [caseEdge char_run_offset 0] reason] \
        [dict get [caseEdge char_run_offset_inside 0] status]
} -result {broken {output starts at 0.125 V, not at 0.000 V} ok}

test char-edge-5 {a glitch is timed at its last crossing} -body {
    near [dict get [caseEdge char_run_glitch 0] delay] [expr {6.333333333e-10 - 1.5e-10}] 1e-6
} -result 1

test char-rerun-1 {a short run reruns up to the limit and fails past it} -body {
    list [char::nextStep short 3 4] [char::nextStep short 4 4] [char::nextStep ok 4 4] [char::nextStep broken 0 4]
} -result {rerun fail done fail}

puts "finished runs"

test char-run-1 {a good run is stored with both edges} -body {
    array unset char::store
    set next [char::finishArc [caseJob char_run_good 0] 0]
    set key [list typ plest_lsdn12_1 arc A Y {} 0 0]
    list $next [llength $char::store($key)] [lmap edge $char::store($key) {dict get $edge direction}]
} -result {{} 2 {rise fall}}

test char-run-2 {a missing result fails the run with a clear message} -body {
    char::finishArc [caseJob char_run_missing 0] 0
} -returnCodes error -match glob -result {missing ngspice result */char_run_missing/wave.txt}

test char-run-3 {a garbled result fails the run with a clear message} -body {
    char::finishArc [caseJob char_run_garbled 0] 0
} -returnCodes error -match glob -result {garbled ngspice result */char_run_garbled/wave.txt line 11*}

test char-run-4 {an ngspice error fails the run with its log line} -body {
    char::finishArc [caseJob char_run_failed 0] 1
} -returnCodes error -result {ngspice exited with status 1: doAnalyses: TRAN:  Timestep too small; time = 3.4e-10, timestep = 1.25e-22: trouble with node "y"}

test char-run-5 {an unsettled run comes back with a doubled window} -body {
    set next [char::finishArc [caseJob char_run_unsettled 0] 0]
    list [dict get $next attempt] [dict get $next window] [string match "*rerun 1 of 4 with a 2 ns window" [dict get $next note]]
} -result {1 2e-9 1}

test char-run-6 {an unsettled run at the rerun limit fails} -body {
    char::finishArc [caseJob char_run_unsettled 4] 0
} -returnCodes error -result {output at 0.013 V at the end of the window, not yet 0.000 V after 4 reruns}

test char-run-7 {a run whose output starts wrong fails} -body {
    char::finishArc [caseJob char_run_offset 0] 0
} -returnCodes error -result {output starts at 0.125 V, not at 0.000 V}

test char-run-8 {a run that stopped early fails} -body {
    char::finishArc [caseJob char_run_truncated 0] 0
} -returnCodes error -result {simulation stopped at 1.4e-09 s of 2e-09 s}

test char-pool-1 {the pool runs jobs, reruns a short one and reports missing and garbled results} -setup {
    set savedPath $env(PATH)
    set env(PATH) [casePath char_fake_ngspice]:$env(PATH)
    array unset char::store
} -body {
    set jobs {}
    foreach {name folder attempt} {good char_run_good 0 garbled char_run_garbled 0 \
            missing char_run_missing 0 short char_run_unsettled 0} {
        set job [caseJob $folder $attempt]
        set wave [expr {$name eq "missing" ? "" : [casePath $folder/wave.txt]}]
        dict set job deck "* wave $wave\n"
        dict set job folder [file join [temporaryDirectory] pool $name]
        dict set job label $name
        dict set job finish char::finishArc
        lappend jobs $job
    }
    set failures [char::runJobs $jobs 2]
    list [lsort [lmap failure $failures {regsub { \(run folder .*$} [regsub {: (\S+ \S+ \S+).*$} $failure {: \1}] {}}]] \
        [info exists char::store([list typ plest_lsdn12_1 arc A Y {} 0 0])]
} -cleanup {
    set env(PATH) $savedPath
    file delete -force [file join [temporaryDirectory] pool] [file join $root build char tests runs]
} -result {{{garbled: garbled ngspice result} {missing: missing ngspice result} {typ plest_lsdn12_1 A->Y none slew 0 load 0: missing ngspice result}} 1}

test char-leak-1 {a leakage run gives power per supply} -body {
    set wave [char::readWave [casePath char_leak_tiehi/wave.txt] {i(v_vdd) i(v_vss) v(y)}]
    set result [char::measureLeak $wave plest_tiehi_1 {} typ]
    list [dict get $result status] [near [dict get $result power VDD] 3e-11] [expr {[dict get $result power VSS] == 0}]
} -result {ok 1 1}

test char-leak-2 {a tie output more than 10% off its rail fails} -body {
    set wave [char::readWave [casePath char_leak_tiehi_low/wave.txt] {i(v_vdd) i(v_vss) v(y)}]
    char::measureLeak $wave plest_tiehi_1 {} typ
} -result {status broken reason {output Y sits at 1.070 V in state '', not at 1.200 V}}

puts "worst and greatest values"

test char-greatest-1 {the greatest value wins in any order} -body {
    list [char::greatest {1 3 2}] [char::greatest {3 1 2}] [char::greatest {2 1 3}] [char::greatest {-5 -2}]
} -result {3 3 3 -2}

test char-greatest-2 {no values fail} -body {
    char::greatest {}
} -returnCodes error -result {no values to pick the greatest from}

test char-table-1 {tables merge point by point in either order} -body {
    set first {{1 5} {3 -2}}
    set second {{2 4} {3 -1}}
    list [char::tableGreatest [list $first $second]] [char::tableGreatest [list $second $first]]
} -result {{{2 5} {3 -1}} {{2 5} {3 -1}}}

test char-table-2 {tables of unequal shape fail} -body {
    char::tableGreatest {{{1 2} {3 4}} {{1 2}}}
} -returnCodes error -result {tables differ in shape}

test char-leakage-1 {the worst leakage state is the greatest total, in either order} -body {
    set low {state {A 0} power {VDD 5e-11 VDDL 1e-11 VSS 0}}
    set high {state {A 1} power {VDD 4e-11 VDDL 3e-11 VSS 0}}
    list [dict get [char::worstLeakage [list $low $high]] state] [dict get [char::worstLeakage [list $high $low]] state]
} -result {{A 1} {A 1}}

test char-leakage-2 {a single state with no inputs is the worst} -body {
    char::worstLeakage {{state {} power {VDD 3e-11 VSS 0}}}
} -result {state {} power 3e-11}

test char-leakage-3 {no states fail} -body {
    char::worstLeakage {}
} -returnCodes error -result {no leakage states to pick the worst from}

# Fill the store with two side states of unequal speed
proc storeSides {corner slowState fastState} {
    array unset char::store
    foreach {state factor} [list $slowState 2.0 $fastState 1.0] {
        for {set row 0} {$row < 2} {incr row} {
            for {set column 0} {$column < 2} {incr column} {
                set edges {}
                foreach inputEdge {rise fall} direction {rise fall} {
                    lappend edges [dict create inputEdge $inputEdge direction $direction \
                        delay [expr {$factor * ($row + 1) * 1e-10}] slew [expr {$factor * ($column + 1) * 1e-10}] \
                        charges {i(v_vdd) 0.0} duration 1e-9 outputStep [expr {$direction eq "rise" ? 0.0 : 0.0}] \
                        inputCharge [expr {$inputEdge eq "rise" ? $factor * 1e-15 : -1e-15}]]
                }
                set char::store([list $corner test_iso_1 arc A Y $state $row $column]) $edges
            }
        }
    }
    foreach state [char::vectors {A ISO}] {
        set char::store([list $corner test_iso_1 leak $state]) [dict create status ok power {VDD 0.0 VSS 0.0}]
    }
}

test char-assemble-1 {an arc takes its slowest side state at every point} -body {
    withIsolationCell {
        dict set char::cells test_iso_1 pins Y function {A&!ISO | A&ISO}
        set savedSlews $char::slews
        set savedLoads $char::loads
        set char::slews {0.0186 2.5}
        set char::loads {0.001 0.3}
        set code [catch {
            set arcs [char::arcs test_iso_1]
            set states [dict get [lindex $arcs 0] states]
            storeSides typ [lindex $states 1] [lindex $states 0]
            set first [dict get [lindex [dict get [char::assemble typ test_iso_1] arcs] 0] tables cell_rise]
            storeSides typ [lindex $states 0] [lindex $states 1]
            set second [dict get [lindex [dict get [char::assemble typ test_iso_1] arcs] 0] tables cell_rise]
            list $states $first $second
        } result]
        set char::slews $savedSlews
        set char::loads $savedLoads
        if {$code} {
            error $result
        }
        set result
    }
} -result {{{ISO 0} {ISO 1}} {{0.2 0.2} {0.4 0.4}} {{0.2 0.2} {0.4 0.4}}}

# Give the ladder cell a leakage result in one state
proc ladderLeak {corner state power} {
    array unset char::store
    set char::store([list $corner plest_lsup24_1 leak $state]) [dict create status ok power $power]
}

test char-energy-1 {each supply's energy is its own less its own leakage, and a rise pays the load from VDD} -body {
    ladderLeak typ {A 1} {VDD 1e-9 VBIAS -2e-10 VSS 0.0}
    set edge [dict create direction rise duration 1e-9 outputStep 2.4 charges {i(v_vdd) 1e-13 i(v_vbias) -2e-14}]
    set energies [char::edgeEnergies typ plest_lsup24_1 Y $edge {A 1} 1e-14]
    list [dict keys $energies] [near [dict get $energies VDD] [expr {2.4 * 1e-13 - 1e-18 - 1e-14 * 2.4 * 2.4}]] \
        [near [dict get $energies VBIAS] [expr {-1.2 * 2e-14 + 2e-19}]]
} -result {{VDD VBIAS} 1 1}

test char-energy-2 {a falling output pays no load} -body {
    ladderLeak typ {A 0} {VDD 0.0 VBIAS 0.0 VSS 0.0}
    set edge [dict create direction fall duration 1e-9 outputStep -2.4 charges {i(v_vdd) 1e-13 i(v_vbias) 2e-14}]
    set energies [char::edgeEnergies typ plest_lsup24_1 Y $edge {A 0} 1e-14]
    list [near [dict get $energies VDD] 2.4e-13] [near [dict get $energies VBIAS] 2.4e-14]
} -result {1 1}

test char-energy-3 {an edge without the VBIAS charge fails} -body {
    ladderLeak typ {A 1} {VDD 1e-9 VBIAS -2e-10 VSS 0.0}
    set edge [dict create direction rise duration 1e-9 outputStep 2.4 charges {i(v_vdd) 1e-13}]
    char::edgeEnergies typ plest_lsup24_1 Y $edge {A 1} 1e-14
} -returnCodes error -result {typ plest_lsup24_1: no charge of supply VBIAS in the rise edge}

test char-energy-4 {an edge without a leakage result for its final state fails} -body {
    ladderLeak typ {A 0} {VDD 1e-9 VBIAS -2e-10 VSS 0.0}
    set edge [dict create direction rise duration 1e-9 outputStep 2.4 charges {i(v_vdd) 1e-13 i(v_vbias) 0.0}]
    char::edgeEnergies typ plest_lsup24_1 Y $edge {A 1} 1e-14
} -returnCodes error -result {typ plest_lsup24_1: no leakage result for state 'A'}

test char-assemble-2 {the ladder keeps an energy table for VDD and one for VBIAS, and its capacitance from the least slew} -body {
    set savedSlews $char::slews
    set savedLoads $char::loads
    set char::slews {0.0186 2.5}
    set char::loads {0.001 0.3}
    set code [catch {
        array unset char::store
        foreach state {{A 0} {A 1}} {
            set char::store([list typ plest_lsup24_1 leak $state]) [dict create status ok power {VDD 0.0 VBIAS 0.0 VSS 0.0}]
        }
        for {set row 0} {$row < 2} {incr row} {
            for {set column 0} {$column < 2} {incr column} {
                set edges {}
                foreach direction {rise fall} sign {1 -1} {
                    lappend edges [dict create inputEdge $direction direction $direction \
                        delay 1e-10 slew 1e-10 duration 1e-9 outputStep [expr {$sign * 2.4}] \
                        charges [dict create i(v_vdd) [expr {($row + 1) * 1e-13}] i(v_vbias) [expr {-($column + 1) * 1e-14}]] \
                        inputCharge [expr {$sign * ($row + 1) * 1.2e-14}]]
                }
                set char::store([list typ plest_lsup24_1 arc A Y {} $row $column]) $edges
            }
        }
        set result [char::assemble typ plest_lsup24_1]
        set arc [lindex [dict get $result arcs] 0]
        list [dict keys [dict get $arc power]] \
            [lmap value [join [dict get $arc power VBIAS fall_power]] {format %.3f $value}] \
            [lmap value [join [dict get $arc power VDD fall_power]] {format %.3f $value}] \
            [dict get $result capacitance]
    } result]
    set char::slews $savedSlews
    set char::loads $savedLoads
    if {$code} {
        error $result
    }
    set result
} -result {{VDD VBIAS} {-0.012 -0.024 -0.012 -0.024} {0.240 0.240 0.480 0.480} {A {rise 0.01 fall 0.01}}}

puts "decks"

test char-deck-1 {an arc deck ramps 20 to 80% in the table's slew at the corner's levels} -setup {
    set saved [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
    if {$saved eq ""} {
        set env(PDK_ROOT) [file join [pwd] pdk]
    }
} -body {
    set arc [lindex [char::arcs plest_lsdn12_1] 0]
    set built [char::arcDeck plest_lsdn12_1 $arc {} 0.2157e-9 17.3e-15 slow [casePath char_lsdn12.spice] 3e-9]
    set deck [dict get $built deck]
    regexp {v_a A 0 pwl\(([^)]*)\)} $deck -> points
    lassign $points -> low start - end high
    set ramp [expr {$end - $start}]
    list [regexp -all {mos_ss} $deck] [regexp -line {^\.temp 125$} $deck] [regexp -line {^v_vdd VDD 0 dc 1.08$} $deck] \
        $low $high [near [expr {0.6 * $ramp}] 0.2157e-9 1e-6] [regexp -line {^set num_threads=1$} $deck] \
        [regexp -line {^c_y Y 0 1.73e-14$} $deck] [regexp -line {^xdut A Y VDD VSS plest_lsdn12_1$} $deck] \
        [dict get $built columns]
} -cleanup {
    if {$saved eq ""} {
        unset env(PDK_ROOT)
    }
} -result {2 1 1 0 3 1 1 1 1 {v(A) v(Y) i(v_vdd) i(v_a)}}

test char-deck-2 {a netlist port that the table lacks fails} -body {
    char::instance plest_lsdn12_1 [casePath char_lsdn12_extra.spice]
} -returnCodes error -result {netlist of plest_lsdn12_1 has port 'B', which the cell table lacks}

test char-deck-3 {a missing netlist fails} -body {
    char::netlistPorts [casePath char_none.spice] plest_lsdn12_1
} -returnCodes error -match glob -result {missing netlist */char_none.spice}

test char-deck-4 {ports read across a continuation line; fillers have no devices} -body {
    list [char::netlistPorts [casePath char_lsdn12.spice] plest_lsdn12_1] \
        [char::hasDevices [casePath char_lsdn12.spice]] [char::hasDevices [casePath char_fill.spice]]
} -result {{A Y VDD VSS} 1 0}

test char-deck-5 {a deck without PDK_ROOT fails} -setup {
    set saved [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
    unset -nocomplain env(PDK_ROOT)
} -body {
    char::leakDeck plest_tiehi_1 {} typ [casePath char_lsdn12.spice]
} -cleanup {
    if {$saved ne ""} {
        set env(PDK_ROOT) $saved
    }
} -returnCodes error -result {PDK_ROOT is not set}

test char-deck-6 {a fill cell with no devices has no runs} -setup {
    file copy -force [casePath char_fill.spice] [file join $root build char tests plest_fill_1.spice]
} -body {
    char::cellJobs [file join $root build char tests runs] typ plest_fill_1 [file join $root build char tests]
} -cleanup {
    file delete [file join $root build char tests plest_fill_1.spice]
} -result {}

test char-deck-7 {a ladder deck drives A to the core supply and feeds VDD and VBIAS apart} -setup {
    set saved [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
    if {$saved eq ""} {
        set env(PDK_ROOT) [file join [pwd] pdk]
    }
} -body {
    set arc [lindex [char::arcs plest_lsup24_1] 0]
    set built [char::arcDeck plest_lsup24_1 $arc {} 0.0633e-9 1e-15 typ [casePath char_lsup24.spice] 1e-9]
    set deck [dict get $built deck]
    regexp {v_a A 0 pwl\(([^)]*)\)} $deck -> points
    list [regexp -line {^v_vdd VDD 0 dc 2.40$} $deck] [regexp -line {^v_vbias VBIAS 0 dc 1.20$} $deck] \
        [regexp -line {^v_vss VSS 0 dc 0$} $deck] [lindex $points 5] \
        [regexp -line {^xdut A Y VDD VBIAS VSS plest_lsup24_1$} $deck] [dict get $built columns] \
        [dict get [lindex [dict get $built edges] 0] outputHigh] [dict get [lindex [dict get $built edges] 0] supplies]
} -cleanup {
    if {$saved eq ""} {
        unset env(PDK_ROOT)
    }
} -result {1 1 1 1.2 1 {v(A) v(Y) i(v_vdd) i(v_vbias) i(v_a)} 2.40 {i(v_vdd) 2.40 i(v_vbias) 1.20}}

test char-deck-8 {a window rounds up to whole time steps, and a whole window stays} -setup {
    set saved [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
    if {$saved eq ""} {
        set env(PDK_ROOT) [file join [pwd] pdk]
    }
} -body {
    set arc [lindex [char::arcs plest_lsup24_1] 0]
    set result {}
    foreach window {2.712e-9 2.713e-9 2.7121e-9} {
        set built [char::arcDeck plest_lsup24_1 $arc {} 0.0633e-9 1e-15 slow [casePath char_lsup24.spice] $window]
        set edges [dict get $built edges]
        set ramp [expr {0.0633e-9 / 0.6}]
        lappend result [format %.4f [expr {([dict get [lindex $edges 1] from] - 50e-12 - $ramp) / 2e-12}]] \
            [format %.4f [expr {([dict get $built stop] - [dict get [lindex $edges 1] from] - $ramp) / 2e-12}]]
    }
    set result
} -cleanup {
    if {$saved eq ""} {
        unset env(PDK_ROOT)
    }
} -result {1356.0000 1356.0000 1357.0000 1357.0000 1357.0000 1357.0000}

puts "Liberty and LEF reading"

test char-libread-1 {a Liberty file reads into groups} -body {
    set library [char::libRead [casePath char_core_typ.lib]]
    list [char::libName $library] [llength [char::libGroups $library cell]] [char::libComplex $library voltage_map]
} -result {plest_core_typ_1p20V_25C 7 {{VDD 1.2} {VSS 0} {VDDH 3.3}}}

test char-libread-2 {an unclosed group fails} -body {
    char::libRead [casePath char_garbled_brace.lib]
} -returnCodes error -match glob -result {garbled Liberty *expected '\}' at the end of the file}

test char-libread-3 {an unclosed string fails} -body {
    char::libRead [casePath char_garbled_string.lib]
} -returnCodes error -match glob -result {garbled Liberty *unclosed string at line 3}

test char-libread-4 {an attribute with no value fails} -body {
    char::libRead [casePath char_garbled_value.lib]
} -returnCodes error -match glob -result {garbled Liberty *nom_voltage has no value at line 3}

test char-libread-5 {a missing Liberty file fails} -body {
    char::libRead [casePath char_none.lib]
} -returnCodes error -match glob -result {missing Liberty */char_none.lib}

test char-interp-1 {a table interpolates at and between its points} -body {
    set table {index_1 {0 1} index_2 {0 2} values {{1 3} {5 7}}}
    list [char::libInterpolate $table 0 0] [char::libInterpolate $table 1 2] [char::libInterpolate $table 0.5 1]
} -result {1.0 7.0 4.0}

test char-interp-2 {a slew or load just past the table fails} -body {
    set table {index_1 {0.0186 2.5} index_2 {0.001 0.3} values {{1 3} {5 7}}}
    list [catch {char::libInterpolate $table 2.5001 0.01} first] $first \
        [catch {char::libInterpolate $table 0.05 0.0009} second] $second \
        [catch {char::libInterpolate $table 2.5 0.3}]
} -result {1 {slew 2.5001 is outside the table's range 0.0186 to 2.5} 1 {load 0.0009 is outside the table's range 0.001 to 0.3} 0}

test char-lef-1 {LEF sizes give each cell's area and skip sites} -body {
    set sizes [char::lefSizes [casePath char_core.lef]]
    list [dict size $sizes] [format %.4f [char::cellArea $sizes plest_lsdn12_1 x]]
} -result {7 16.3296}

test char-lef-2 {a garbled SIZE, a missing macro and a missing LEF fail} -body {
    list [catch {char::lefSizes [casePath char_garbled.lef]} first] [string match "garbled SIZE*line 3*" $first] \
        [catch {char::cellArea {} plest_tap_1 x.lef} second] $second \
        [catch {char::lefSizes [casePath char_none.lef]} third] [string match "missing LEF*" $third]
} -result {1 1 1 {LEF x.lef has no SIZE for plest_tap_1} 1 1}

puts "writers"

test char-writer-1 {the Liberty writer gives a whole library that passes the supply checks} -body {
    set out [file join [temporaryDirectory] lib]
    file mkdir [file join [temporaryDirectory] results]
    file copy -force [casePath char_results_core_typ.tcl] [file join [temporaryDirectory] results core_typ.tcl]
    set path [char::writeLiberty core typ [file join [temporaryDirectory] results] [casePath char_core.lef] $out]
    set text [slurp $path]
    set library [char::libRead $path]
    set shifter [char::libCell $library plest_lsdn12_1]
    list [file tail $path] [string match "/\* Generated by char/liberty.tcl*" $text] [char::checkLiberty $path] \
        [char::libValue $shifter is_level_shifter] [char::libValue $shifter cell_leakage_power] \
        [llength [char::libGroups $shifter leakage_power]] [char::libComplex $library voltage_map]
} -cleanup {
    file delete -force [file join [temporaryDirectory] lib] [file join [temporaryDirectory] results]
} -result {plest_core_typ_1p20V_25C.lib 1 {} true 78.5 2 {{VDD 1.2} {VSS 0} {VDDH 3.3}}}

test char-writer-2 {a results file of another corner fails} -body {
    file mkdir [file join [temporaryDirectory] results]
    file copy -force [casePath char_results_core_typ.tcl] [file join [temporaryDirectory] results core_slow.tcl]
    char::writeLiberty core slow [file join [temporaryDirectory] results] [casePath char_core.lef] [temporaryDirectory]
} -cleanup {
    file delete -force [file join [temporaryDirectory] results]
} -returnCodes error -result {results file of core slow holds core typ}

test char-writer-3 {numbers print without a negative zero} -body {
    list [char::number -0.0] [char::number 1.23456789] [char::number -1e-7]
} -result {0 1.23457 -1e-07}

test char-writer-4 {an input's capacitance is the greater of rise and fall, in either order} -body {
    set data {kind logic arcs {} capacitance {A {rise 0.002 fall 0.003}}}
    set first [lsearch -inline [char::cellLines plest_lsdn12_1 $data 1.0 typ] "*capacitance : *"]
    set data {kind logic arcs {} capacitance {A {rise 0.003 fall 0.002}}}
    set second [lsearch -inline [char::cellLines plest_lsdn12_1 $data 1.0 typ] "*capacitance : *"]
    list [string trim $first] [string trim $second]
} -result {{capacitance : 0.003;} {capacitance : 0.003;}}

test char-writer-5 {the ladder Liberty maps VDD, VBIAS and VDDL and passes the supply checks} -body {
    set path [ladderLibrary]
    set library [char::libRead $path]
    set shifter [char::libCell $library plest_lsup24_1]
    set output [lindex [char::libGroups $shifter pin] 1]
    list [file tail $path] [char::checkLiberty $path] [char::libComplex $library voltage_map] \
        [char::libValue $library comment] \
        [lmap group [char::libGroups $shifter leakage_power] {list [char::libValue $group related_pg_pin] [char::libValue $group when] [char::libValue $group value]}] \
        [lmap group [char::libGroups $output internal_power] {char::libValue $group related_pg_pin}] \
        [lmap group [char::libGroups $output internal_power] {lindex [dict get [char::libTable [lindex [char::libGroups $group rise_power] 0]] values] 0 0}]
} -result {plest_ladder_typ_1p20V_25C.lib {} {{VDD 2.4} {VBIAS 1.2} {VSS 0} {VDDL 1.2}} {PLEST ladder cells, corner typ: tt, 25 C, VDD 2.40 V, VBIAS 1.20 V} {{VDD !A 729} {VDD A 1216} {VBIAS !A 188} {VBIAS A -336.1}} {VDD VBIAS} {0.2303 -0.0484}}

test char-writer-6 {an arc without the energy of VBIAS fails the writer} -body {
    set data [dict get [char::readResults [casePath char_results_ladder_typ.tcl]] cells plest_lsup24_1]
    set arc [lindex [dict get $data arcs] 0]
    dict unset arc power VBIAS
    dict set data arcs [list $arc]
    char::cellLines plest_lsup24_1 $data 1.0 typ
} -returnCodes error -result {plest_lsup24_1: no energy of supply VBIAS for A to Y}

test char-verilog-1 {specify delays come from the typical tables at 50 ps and 10 fF} -body {
    set library [char::libRead [casePath char_core_typ.lib]]
    set timing [lindex [char::libGroups [lindex [char::libGroups [char::libCell $library plest_lsdn12_1] pin] 1] timing] 0]
    set rise [char::libInterpolate [char::libTable [lindex [char::libGroups $timing cell_rise] 0]] 0.05 0.01]
    set fall [char::libInterpolate [char::libTable [lindex [char::libGroups $timing cell_fall] 0]] 0.05 0.01]
    set lines [char::specifyLines $library plest_lsdn12_1]
    list [lindex $lines 1] [lindex $lines 2] [format %.3f $rise] [format %.3f $fall]
} -result {{		// cell_rise and cell_fall of A to Y, interpolated at 50 ps slew and 10 fF load} {		(A => Y) = (0.077, 0.503);} 0.077 0.503}

test char-verilog-2 {a specify block goes before endmodule} -body {
    set text "module plest_lsdn12_1 (A, Y);\n\tinput A;\n\toutput Y;\n\tbuf (Y, A);\nendmodule\n"
    char::withSpecify $text plest_lsdn12_1 [list "\tspecify" "\t\t(A => Y) = (0.1, 0.2);" "\tendspecify"] x.v
} -result "module plest_lsdn12_1 (A, Y);\n\tinput A;\n\toutput Y;\n\tbuf (Y, A);\n\tspecify\n\t\t(A => Y) = (0.1, 0.2);\n\tendspecify\nendmodule\n"

test char-verilog-3 {a model of another name, two modules or a specify block fail} -body {
    list [catch {char::withSpecify "module other (A);\nendmodule\n" plest_lsdn12_1 {} x.v} first] $first \
        [catch {char::withSpecify "module plest_lsdn12_1 (A);\nendmodule\nendmodule\n" plest_lsdn12_1 {} x.v} second] $second \
        [catch {char::withSpecify "module plest_lsdn12_1 (A);\nspecify\nendspecify\nendmodule\n" plest_lsdn12_1 {} x.v} third] $third
} -result {1 {x.v holds module other, not plest_lsdn12_1} 1 {x.v has 2 endmodule lines} 1 {x.v already has a specify block}}

test char-verilog-4 {a negative table delay goes into specify as zero} -body {
    set path [mutated char_core_typ.lib negative.lib {values ("0.06, 0.9", "-0.6, 0.3");} {values ("-0.06, -0.9", "-0.6, -0.3");}]
    lindex [char::specifyLines [char::libRead $path] plest_lsdn12_1] 2
} -result {		(A => Y) = (0.000, 0.503);}

puts "Liberty supplies and levels"

test char-attr-1 {the core case agrees with its rows and supplies} -body {
    char::checkLiberty [casePath char_core_typ.lib]
} -result {}

test char-attr-2 {a missing ground pin is found} -body {
    set path [mutated char_core_typ.lib no_vss.lib "  cell (plest_tielo_1) \{\n    area : 7.2576;\n    pg_pin (VDD) \{\n      voltage_name : VDD;\n      pg_type : primary_power;\n    \}\n    pg_pin (VSS) \{\n      voltage_name : VSS;\n      pg_type : primary_ground;\n    \}" "  cell (plest_tielo_1) \{\n    area : 7.2576;\n    pg_pin (VDD) \{\n      voltage_name : VDD;\n      pg_type : primary_power;\n    \}"]
    char::checkLiberty $path
} -result {{plest_tielo_1: pg_pin VSS is missing} {plest_tielo_1: pin Y has related_ground_pin VSS, which is no ground pg_pin of the cell}}

test char-attr-3 {a track supply on a core cell is found} -body {
    set path [mutated char_core_typ.lib vddl.lib "  cell (plest_fill_4) \{\n    area : 7.2576;" "  cell (plest_fill_4) \{\n    area : 7.2576;\n    pg_pin (VDDL) \{\n      voltage_name : VDD;\n      pg_type : primary_power;\n    \}"]
    char::checkLiberty $path
} -result {{plest_fill_4: pg_pin VDDL is no supply of a core cell}}

test char-attr-4 {a core supply at the wrong voltage is found} -body {
    set path [mutated char_core_typ.lib vdd_low.lib "voltage_map (VDD, 1.2);" "voltage_map (VDD, 1.08);"]
    lsort -unique [lmap problem [char::checkLiberty $path] {regsub {^\S+: } $problem {}}]
} -result {{pg_pin VDD is at 1.08 V, expected 1.20 V at typ}}

test char-attr-5 {a missing input level voltage is found} -body {
    set path [mutated char_core_typ.lib no_vddh.lib "  voltage_map (VDDH, 3.3);\n" ""]
    char::checkLiberty $path
} -result {{plest_lsdn12_1: pin A has input_signal_level VDDH, which voltage_map lacks}}

test char-attr-6 {an input level at the wrong voltage is found} -body {
    set path [mutated char_core_typ.lib vddh_low.lib "voltage_map (VDDH, 3.3);" "voltage_map (VDDH, 3.0);"]
    char::checkLiberty $path
} -result {{plest_lsdn12_1: input_signal_level VDDH is at 3.0 V, expected 3.30 V at typ}}

test char-attr-7 {a level input without input_signal_level is found} -body {
    set path [mutated char_core_typ.lib no_level.lib "      input_signal_level : VDDH;\n" ""]
    char::checkLiberty $path
} -result {{plest_lsdn12_1: pin A has input_signal_level '', expected VDDH}}

test char-attr-8 {input_signal_level on a pin within its supply is found} -body {
    set path [mutated char_core_typ.lib tie_level.lib "      function : \"1\";" "      function : \"1\";\n      input_signal_level : VDDH;"]
    char::checkLiberty $path
} -result {{plest_tiehi_1: pin Y has input_signal_level VDDH, but it swings within its supply}}

test char-attr-9 {level shifter attributes on another cell are found} -body {
    set path [mutated char_core_typ.lib tie_shifter.lib "  cell (plest_tiehi_1) \{\n    area : 5.4432;" "  cell (plest_tiehi_1) \{\n    area : 5.4432;\n    is_level_shifter : true;\n    level_shifter_type : HL;"]
    char::checkLiberty $path
} -result {{plest_tiehi_1: has is_level_shifter, but is no level shifter} {plest_tiehi_1: has level_shifter_type, but is no level shifter}}

test char-attr-10 {a shifter of the wrong type or without its data pin is found} -body {
    set first [mutated char_core_typ.lib type_lh.lib "level_shifter_type : HL;" "level_shifter_type : LH;"]
    set second [mutated char_core_typ.lib no_data.lib "      level_shifter_data_pin : true;\n" ""]
    list [char::checkLiberty $first] [char::checkLiberty $second]
} -result {{{plest_lsdn12_1: has level_shifter_type 'LH', expected HL}} {{plest_lsdn12_1: pin A lacks level_shifter_data_pin}}}

test char-attr-11 {an input range that leaves out the input level is found} -body {
    set path [mutated char_core_typ.lib range.lib "input_voltage_range (2.16, 3.63);" "input_voltage_range (2.16, 3.0);"]
    char::checkLiberty $path
} -result {{plest_lsdn12_1: has input_voltage_range '2.16, 3.0', expected 2.16, 3.63}}

test char-attr-12 {a shifter table whose range leaves out a corner's level is found} -body {
    set saved $char::cells
    dict set char::cells plest_lsdn12_1 shifter input {2.16 3.29}
    set problems [char::checkLiberty [mutated char_core_typ.lib range_both.lib "input_voltage_range (2.16, 3.63);" "input_voltage_range (2.16, 3.29);"]]
    set char::cells $saved
    set problems
} -result {{plest_lsdn12_1: input A swings to 3.30 V at typ, outside input_voltage_range}}

test char-attr-13 {an output without internal_power is found} -body {
    set text [slurp [casePath char_core_typ.lib]]
    set start [string first "      internal_power () \{" $text]
    set end [expr {[string first "    \}\n  \}\n  cell (plest_tiehi_1)" $text] - 1}]
    set path [makeFile [string replace $text $start $end] no_power.lib]
    char::checkLiberty $path
} -result {{plest_lsdn12_1: output Y has no internal_power with rise_power and fall_power for A from VDD}}

test char-attr-14 {a pin without its related supply is found} -body {
    set path [mutated char_core_typ.lib no_related.lib "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n      function : \"0\";" "      related_ground_pin : VSS;\n      function : \"0\";"]
    char::checkLiberty $path
} -result {{plest_tielo_1: pin Y has related_power_pin '', expected VDD}}

test char-attr-15 {a missing cell and a cell of another row are found} -body {
    set path [mutated char_core_typ.lib renamed.lib "cell (plest_fill_4)" "cell (plest_fillhv_4)"]
    char::checkLiberty $path
} -result {{plest_fill_4: missing from plest_core_typ_1p20V_25C} {plest_fillhv_4: in plest_core_typ_1p20V_25C, but no core cell in the cell table}}

test char-attr-16 {typical voltages in a slow library are found} -body {
    set path [mutated char_core_typ.lib slow.lib "library (plest_core_typ_1p20V_25C)" "library (plest_core_slow_1p08V_125C)"]
    lsort -unique [lmap problem [char::checkLiberty $path] {regsub {^plest_[a-z0-9_]+: } $problem {}}]
} -result {{input_signal_level VDDH is at 3.3 V, expected 3.00 V at slow} {pg_pin VDD is at 1.2 V, expected 1.08 V at slow}}

puts "ladder Liberty supplies and levels"

test char-attr-17 {a missing VBIAS pg_pin is found} -body {
    set text [cutBetween [slurp [ladderLibrary]] "    pg_pin (VBIAS) \{\n      voltage_name : VBIAS;\n      pg_type : primary_power;\n    \}\n    pg_pin (VSS)" "    pg_pin (VSS)"]
    char::checkLiberty [makeFile $text no_vbias.lib]
} -result {{plest_lsup24_1: pg_pin VBIAS is missing} {plest_lsup24_1: pin A has related_power_pin VBIAS, which is no power pg_pin of the cell} {plest_lsup24_1: internal_power of Y for A has related_pg_pin 'VBIAS', which is no power pg_pin} {plest_lsup24_1: output Y has no internal_power with rise_power and fall_power for A from VBIAS} {plest_lsup24_1: leakage_power has related_pg_pin 'VBIAS', which is no power pg_pin} {plest_lsup24_1: leakage_power has related_pg_pin 'VBIAS', which is no power pg_pin} {plest_lsup24_1: no leakage_power from VBIAS for state '!A'} {plest_lsup24_1: no leakage_power from VBIAS for state 'A'}}

test char-attr-18 {a VBIAS at the wrong voltage is found} -body {
    set path [mutatedLadder vbias_high.lib "voltage_map (VBIAS, 1.2);" "voltage_map (VBIAS, 2.4);"]
    lsort -unique [lmap problem [char::checkLiberty $path] {regsub {^\S+: } $problem {}}]
} -result {{pg_pin VBIAS is at 2.4 V, expected 1.20 V at typ}}

test char-attr-19 {a ladder VDD at the core voltage is found} -body {
    set path [mutatedLadder vdd_core.lib "voltage_map (VDD, 2.4);" "voltage_map (VDD, 1.2);"]
    lsort -unique [lmap problem [char::checkLiberty $path] {regsub {^\S+: } $problem {}}]
} -result {{pg_pin VDD is at 1.2 V, expected 2.40 V at typ}}

test char-attr-20 {a core supply level at the ladder's voltage is found} -body {
    set path [mutatedLadder vddl_high.lib "voltage_map (VDDL, 1.2);" "voltage_map (VDDL, 2.4);"]
    char::checkLiberty $path
} -result {{plest_lsup24_1: input_signal_level VDDL is at 2.4 V, expected 1.20 V at typ}}

test char-attr-21 {a missing input_signal_level is found} -body {
    set path [mutatedLadder no_level.lib "      input_signal_level : VDDL;\n" ""]
    char::checkLiberty $path
} -result {{plest_lsup24_1: pin A has input_signal_level '', expected VDDL}}

test char-attr-22 {an input level that names the ladder's VDD is found} -body {
    set path [mutatedLadder level_vdd.lib "input_signal_level : VDDL;" "input_signal_level : VDD;"]
    char::checkLiberty $path
} -result {{plest_lsup24_1: pin A has input_signal_level 'VDD', expected VDDL}}

test char-attr-23 {a missing VDDL voltage is found} -body {
    set path [mutatedLadder no_vddl.lib "  voltage_map (VDDL, 1.2);\n" ""]
    char::checkLiberty $path
} -result {{plest_lsup24_1: pin A has input_signal_level VDDL, which voltage_map lacks}}

test char-attr-24 {internal power lumped into VDD, with no VBIAS group, is found} -body {
    set text [slurp [ladderLibrary]]
    set start [string first "        related_pg_pin : VBIAS;" $text]
    set start [string last "      internal_power () \{" $text $start]
    set end [string first "    \}\n  \}\n  cell (plest_tapladder_1)" $text]
    char::checkLiberty [makeFile [string replace $text $start [expr {$end - 1}]] lumped.lib]
} -result {{plest_lsup24_1: output Y has no internal_power with rise_power and fall_power for A from VBIAS}}

test char-attr-25 {a missing VBIAS leakage state is found} -body {
    set path [mutatedLadder no_leak.lib "    leakage_power () \{\n      when : \"A\";\n      related_pg_pin : VBIAS;" "    leakage_power () \{\n      when : \"!A\";\n      related_pg_pin : VBIAS;"]
    char::checkLiberty $path
} -result {{plest_lsup24_1: leakage_power from VBIAS given twice for state '!A'} {plest_lsup24_1: no leakage_power from VBIAS for state 'A'}}

test char-attr-26 {leakage in a state that the inputs do not have is found} -body {
    set path [mutatedLadder odd_state.lib "    leakage_power () \{\n      when : \"A\";\n      related_pg_pin : VDD;" "    leakage_power () \{\n      when : \"B\";\n      related_pg_pin : VDD;"]
    char::checkLiberty $path
} -result {{plest_lsup24_1: no leakage_power from VDD for state 'A'} {plest_lsup24_1: leakage_power from VDD for 'B', which is no state of its inputs}}

test char-attr-27 {a ladder shifter marked HL is found} -body {
    set path [mutatedLadder type_hl.lib "level_shifter_type : LH;" "level_shifter_type : HL;"]
    char::checkLiberty $path
} -result {{plest_lsup24_1: has level_shifter_type 'HL', expected LH}}

test char-attr-28 {an output range that leaves out the ladder's VDD is found} -body {
    set path [mutatedLadder range.lib "output_voltage_range (2.16, 2.64);" "output_voltage_range (1.08, 1.32);"]
    char::checkLiberty $path
} -result {{plest_lsup24_1: has output_voltage_range '1.08, 1.32', expected 2.16, 2.64}}

test char-verilog-5 {the ladder's specify delays come from its typical tables} -body {
    lindex [char::specifyLines [char::libRead [ladderLibrary]] plest_lsup24_1] 2
} -result {		(A => Y) = (0.760, 0.777);}

file delete -force [file join [temporaryDirectory] ladder]
cleanupTests
