# ngspice worker pool

namespace eval char {
    variable queue {}
    variable running 0
    variable finished 0
    variable total 0
    variable failures {}
    variable spiceinit ""
    variable console
    array set console {}
}

# Count the processors that this process may use
proc char::processors {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "nproc gave no processor count: $count"
    }
    return $count
}

# Run jobs on a number of workers until the queue is empty
#
# A job is a dict with a label, a run folder, the deck text and a finish
# command. The finish command gets the job and the ngspice exit status and
# returns a follow-up job (a rerun) or an empty string.
proc char::run_jobs {jobs workers} {
    variable queue
    variable running
    variable finished
    variable total
    variable failures
    variable spiceinit
    global env

    set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file exists $spiceinit]} {
        error "missing $spiceinit"
    }
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    set queue $jobs
    set running 0
    set finished 0
    set total [llength $jobs]
    set failures {}
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $workers && [llength $queue] > 0} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            launch $job
        }
        if {$running > 0} {
            vwait [namespace current]::running
        }
    }
    return $failures
}

# Start ngspice on one job in its own run folder
proc char::launch {job} {
    variable running
    variable spiceinit
    set folder [dict get $job folder]
    file delete -force $folder
    file mkdir $folder
    file copy $spiceinit [file join $folder .spiceinit]
    write_text [file join $folder deck.sp] [dict get $job deck]

    # Start in the run folder, so that ngspice reads its .spiceinit
    set here [pwd]
    cd $folder
    set code [catch {open [list |ngspice -b -o ngspice.out deck.sp 2>@1] r} pipe]
    cd $here
    if {$code} {
        fail $job "ngspice did not start: $pipe"
        return
    }
    fconfigure $pipe -blocking 0
    incr running
    fileevent $pipe readable [list [namespace current]::drain $pipe $job]
}

# Collect the console output of a run, and finish it at its end
proc char::drain {pipe job} {
    variable running
    variable finished
    variable total
    variable queue
    variable console
    append console($pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    write_text [file join [dict get $job folder] console.txt] $console($pipe)
    unset console($pipe)
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        } elseif {$code ne "NONE"} {
            set status "$message"
        }
    }
    incr finished
    if {[catch {{*}[dict get $job finish] $job $status} next]} {
        fail $job $next
    } elseif {$next ne ""} {
        incr total
        lappend queue $next
        progress "[dict get $job label]: [dict get $next note]"
    } else {
        progress "[dict get $job label]: done"
    }
    incr running -1
}

# Record a failed job
proc char::fail {job message} {
    variable failures
    lappend failures "[dict get $job label]: $message (run folder [dict get $job folder])"
    progress "[dict get $job label]: FAILED: $message"
}

# Print one line of progress
proc char::progress {text} {
    variable finished
    variable total
    puts "\[$finished/$total\] $text"
    flush stdout
}
