# File reader and writer tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests files]
file delete -force $scratch
file mkdir $scratch
source [file join $root tcl files.tcl]
namespace import ::files::*

puts "files.test: reading and writing in $scratch"

test files-1 {a written text reads back unchanged, in a folder made for it} -body {
    set path [file join $scratch new folder text.txt]
    write_text $path "first line\nsecond line without a newline"
    read_text $path
} -result "first line\nsecond line without a newline"

test files-2 {a missing file fails with its path} -body {
    read_text [file join $scratch absent.txt]
} -returnCodes error -match glob -result {cannot read */absent.txt}

test files-3 {a missing file fails naming what it should hold} -body {
    read_text [file join $scratch absent.lib] Liberty
} -returnCodes error -match glob -result {missing Liberty */absent.lib}

test files-4 {a folder is no file} -body {
    read_text $scratch netlist
} -returnCodes error -match glob -result {missing netlist */files}

test files-5 {utf-8 text round trips when both sides name the encoding} -body {
    set path [file join $scratch area.md]
    write_text $path "Area (um\u00b2)" utf-8
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    list [read_text $path page utf-8] [string length $bytes]
} -result [list "Area (um\u00b2)" 11]

cleanupTests
