source [file join [file dirname [file normalize [info script]]] measure.tcl]

front_end {
    set usage "usage: tclsh scripts/settle.tcl FILE COLUMN START BAND\[%\] \[FINAL\] \[--name NAME\] \[--scale FACTOR\] \[--end TIME\]"
    set options [dict create --name settling_s --scale 1 --end ""]
    set positional {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set argument [lindex $argv $index]
        if {[string match --* $argument]} {
            if {![dict exists $options $argument]} {
                error "unknown option $argument\n$usage"
            }
            incr index
            if {$index >= [llength $argv]} {
                error "$argument needs a value\n$usage"
            }
            dict set options $argument [lindex $argv $index]
        } else {
            lappend positional $argument
        }
    }
    if {[llength $positional] < 4 || [llength $positional] > 5} {
        error $usage
    }
    lassign $positional path column start band final

    set name [dict get $options --name]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "figure name \"$name\" must be a word"
    }
    set scale [parse_positive [dict get $options --scale] scale]
    set start [parse_number $start "start time"]

    set wave [read_waveform $path]
    set times [waveform_column $wave time]
    set values [waveform_column $wave $column]
    require_points $path $times 2
    require_increasing $path time $times 0
    if {[dict get $options --end] ne ""} {
        set end [parse_number [dict get $options --end] "end time"]
        if {$end <= $start} {
            error "end time $end is not after start time $start"
        }
        lassign [clip_record $times $values $end] times values
    }

    set first_time [lindex $times 0]
    set end_time [lindex $times end]
    if {$start < $first_time || $start >= $end_time} {
        error "start time $start lies outside the record ($first_time to $end_time)"
    }
    lassign [settled_final $times $values $start] level swing
    note [format "settled value %.6g, %.3g mV peak to peak over the last %g us" \
        $level [expr {$swing * 1e3}] [expr {$::settle_window * 1e6}]]

    if {$final eq ""} {
        set final $level
    } else {
        set final [parse_number $final "final value"]
    }
    if {[regexp {^(.*)%$} $band -> percent]} {
        set band [expr {abs($final) * [parse_positive $percent band] / 100.0}]
        if {$band <= 0} {
            error "a band in percent of a final value of 0 is empty"
        }
    } else {
        set band [parse_positive $band band]
    }

    figure $name [expr {[settling_time $times $values $start $band $final] * $scale}]
}
