# Project test runner

set test_dir [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]
source [file join $test_dir .. tcl files.tcl]
namespace import ::files::*

# Take the files to run: every *.test, or those matching -file patterns
set patterns {}
foreach {option value} $argv {
    if {$option ne "-file" || $value eq ""} {
        puts "usage: tclsh tests/all.tcl ?-file PATTERN ...?"
        exit 2
    }
    lappend patterns $value
}
set files {}
foreach file [lsort [glob -directory $test_dir *.test]] {
    if {$patterns eq ""} {
        lappend files $file
        continue
    }
    foreach pattern $patterns {
        if {[string match $pattern [file tail $file]]} {
            lappend files $file
            break
        }
    }
}
foreach pattern $patterns {
    if {[lsearch -glob [lmap file $files {file tail $file}] $pattern] < 0} {
        puts "no test file matches $pattern"
        exit 1
    }
}

# Read the listed misses
set misses [dict create]
set miss_file [file join $test_dir misses]
if {[file exists $miss_file]} {
    foreach line [split [read_text $miss_file] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            puts "misses: unparsed line: $line"
            exit 1
        }
        dict set misses $name $reason
    }
}

set passed 0
set failed 0
set listed 0
set seen [dict create]
set broken {}

# Collect the output of one test file's process until it ends
proc receive {channel file} {
    global outputs running
    dict append outputs $file [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} { dict append outputs $file "\n$message" }
    puts "finished [file tail $file]"
    incr running -1
}

# Run the test files side by side, one process each and as many as there
# are cores, because the bench tests simulate for minutes each
set workers 1
catch {set workers [exec nproc]}
set outputs [dict create]
set running 0
set queue $files
while {[llength $queue] || $running > 0} {
    while {[llength $queue] && $running < $workers} {
        set queue [lassign $queue file]
        puts "running [file tail $file]"
        dict set outputs $file ""
        set channel [open |[list $tclsh $file 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list receive $channel $file]
        incr running
    }
    vwait running
}

# Judge each file's output in order
foreach file $files {
    set name [file tail $file]
    set output [dict get $outputs $file]
    set summary [regexp -all -inline -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output]
    if {[llength $summary] != 5} {
        puts $output
        puts "$name: no tcltest summary"
        lappend broken $name
        continue
    }
    lassign $summary -> total file_passed skipped file_failed
    if {$skipped > 0} {
        puts $output
        puts "$name: $skipped skipped, which is not allowed"
        lappend broken $name
    }
    incr passed $file_passed
    set failed_names {}
    foreach {-> test} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        lappend failed_names $test
    }
    if {[llength $failed_names] != $file_failed} {
        puts $output
        puts "$name: $file_failed failed but [llength $failed_names] failure reports"
        lappend broken $name
    }
    foreach test $failed_names {
        if {[dict exists $misses $test]} {
            incr listed
            dict set seen $test 1
            puts "listed miss: $test ([dict get $misses $test])"
        } else {
            incr failed
            puts $output
            puts "failed: $test"
        }
    }
}

# Report listed misses that now pass. A filtered run judges only the
# misses whose test is named in one of its files.
set texts {}
foreach file $files {
    append texts [read_text $file]
}
set unjudged 0
dict for {test reason} $misses {
    if {[dict exists $seen $test]} {
        continue
    }
    if {$patterns ne "" && ![regexp "(^|\\s)test\\s+[regsub -all {\W} $test {\\&}]\\s" $texts]} {
        incr unjudged
        continue
    }
    puts "listed miss no longer fails, remove it from tests/misses: $test"
    incr failed
}

# Keep the summary of whole runs only, which CI reads
if {$patterns eq ""} {
    puts "tests: $passed passed, $failed failed, $listed listed misses"
    write_text [file join $test_dir .. build tests.summary] "$passed $failed $listed\n"
} else {
    puts "tests: $passed passed, $failed failed, $listed listed misses\
        in [llength $files] of the test files; $unjudged listed misses are in files not run"
}
if {$failed > 0 || [llength $broken] > 0} {
    puts "broken files: $broken"
    exit 1
}
