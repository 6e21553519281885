#!/usr/bin/env tclsh
# Each tests/*.test.tcl prints "pass NAME" or "fail NAME: reason" a line and exits 0.
# A file that exits non-zero or prints no result counts as one failure.
# A failure named in tests/misses stays in the count as a listed miss and does not fail the run.

set here [file dirname [file normalize [info script]]]

set misses {}
if {[file exists $here/misses]} {
    set handle [open $here/misses]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $handle
}

set passed 0
set failed 0
set listed 0
foreach file [lsort [glob -nocomplain -directory $here *.test.tcl]] {
    set name [file rootname [file rootname [file tail $file]]]
    set status [catch {exec tclsh $file 2>@1} output]
    set results 0
    foreach line [split $output \n] {
        if {[regexp {^pass (\S+)} $line -> test]} {
            incr passed
            incr results
        } elseif {[regexp {^fail (\S+)(.*)$} $line -> test why]} {
            incr results
            if {[dict exists $misses $test]} {
                incr listed
                puts "listed miss: $test$why ([dict get $misses $test])"
            } else {
                incr failed
                puts "FAILED: $test$why"
            }
        }
    }
    if {$status || $results == 0} {
        incr failed
        puts "FAILED: $name did not finish ([lindex [split $output \n] end])"
    }
}
if {$listed} {
    puts "$listed listed misses, which do not fail the run"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
