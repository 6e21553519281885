#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

if {$argc != 2 || ![string is integer -strict [lindex $argv 1]]} {
    puts stderr "usage: tclsh scripts/accuracy.tcl RUNS SAMPLES"
    exit 2
}
lassign $argv runs expected

# one folder a sample, named by signoff sim as CORNER_vset_SETTING_sample_NUMBER
set groups {}
foreach folder [lsort [glob -nocomplain -type d -directory $runs *]] {
    if {![regexp {^(.+)_vset_([0-9.]+)_sample_([0-9]+)$} [file tail $folder] -> corner setting sample]} {
        fail "cannot read the run folder [file tail $folder]"
    }
    set log [file join $folder run.log]
    if {![file exists $log]} {
        fail "[file tail $folder] has no run.log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set values {}
    foreach name {vout_error_mv drift_mv} {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
            fail "[file tail $folder] printed no $name"
        }
        lappend values $value
    }
    dict lappend groups [list $corner $setting] [list $sample {*}$values]
}
if {![dict size $groups]} {
    fail "no sample runs in $runs"
}

# sigma with n - 1, and the 3 sigma bounds about the mean, as the untrimmed_error rows take them
set format "%-10s %7s %7s %8s %7s %8s %8s %8s %8s %9s %8s"
puts [format $format corner setting samples mean sigma mean-3s mean+3s least greatest worst drift]
set short 0
foreach key [lsort [dict keys $groups]] {
    lassign $key corner setting
    set rows [dict get $groups $key]
    set count [llength $rows]
    if {$count != $expected} {
        puts stderr "error: $corner at $setting V has $count samples, not $expected"
        set short 1
    }
    set sum 0.0
    set least Inf
    set greatest -Inf
    set drift 0.0
    foreach row $rows {
        lassign $row sample error change
        set sum [expr {$sum + $error}]
        set least [expr {min($least, $error)}]
        set greatest [expr {max($greatest, $error)}]
        set drift [expr {max($drift, abs($change))}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach row $rows {
        set squares [expr {$squares + ([lindex $row 1] - $mean) ** 2}]
    }
    set sigma [expr {$count > 1 ? sqrt($squares / ($count - 1)) : 0.0}]
    set low [expr {$mean - 3 * $sigma}]
    set high [expr {$mean + 3 * $sigma}]
    set worst [expr {abs($low) > abs($high) ? $low : $high}]
    puts [format $format $corner $setting $count [format %.2f $mean] [format %.2f $sigma] \
        [format %.2f $low] [format %.2f $high] [format %.2f $least] [format %.2f $greatest] \
        [format %.2f $worst] [format %.2f $drift]]
}
puts "mV at 1 mA, from the netlists that the configuration names; drift is the largest change from 24-25 us to 29-30 us of any sample"
exit $short
