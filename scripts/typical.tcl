#!/usr/bin/env tclsh
# one run of every bench at the typical corner, then one table of the rows they feed

set config [lindex $argv 0]
if {$config eq ""} {
    puts stderr "usage: tclsh scripts/typical.tcl CONFIG"
    exit 2
}
set name [file rootname [file tail $config]]

set handle [open $config]
set text [read $handle]
close $handle
set benches [regexp -all -inline {\[\[bench\]\]\s*\nname\s*=\s*"([^"]+)"} $text]
set benches [lmap {match bench} $benches {set bench}]
if {![llength $benches]} {
    puts stderr "error: $config lists no bench"
    exit 1
}

set jobs [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 8}]
set out [file join build typical]
puts "running [join $benches {, }] at tt"

# signoff sim also exits non-zero when a row is missed, which the table shows; only a bench
# that leaves a row unmeasured or no table counts as a failure here
catch {exec signoff sim $config {*}$benches --corner tt -j $jobs --out $out 2>@1} output
set failed 0
foreach line [split $output \n] {
    if {[regexp {^row \S+, not measured} $line] || [regexp {^error:} $line]} {
        puts $line
        incr failed
    }
}
set table [file join $out spec table.md]
if {![file exists $table]} {
    puts stderr "error: the benches left no table"
    exit 1
}
set handle [open $table]
set lines [split [string trim [read $handle]] \n]
close $handle
set header [lrange $lines 0 1]
set rows [lrange $lines 2 end]

set report [join [concat $header $rows] \n]
file mkdir build
set handle [open [file join build typical.md] w]
puts $handle $report
close $handle
puts \n$report
exit [expr {$failed > 0}]
