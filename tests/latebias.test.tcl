# the late-bias bench's measure (benches/latebias.sp, from its first measure line to .endc),
# run by ngspice on four synthetic outputs with known answers

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tests harness.tcl]
set scratch [scratch_folder latebias]

# the bench's measure text, from the comment before its first measure to the end of .control
proc measure_text {} {
    set handle [open benches/latebias.sp]
    set text [read $handle]
    close $handle
    set start [string first "* each copy from 60 us" $text]
    set end [string first ".endc" $text]
    if {$start < 0 || $end < $start} {
        error "benches/latebias.sp has no measure section"
    }
    return [string range $text $start [expr {$end - 1}]]
}

# a deck with a source per output (name -> pwl points), a setting and a transient end;
# returns the figures that ngspice printed, name -> value
proc run_measure {name outputs {stop 82u} {vset 1.2}} {
    global scratch
    set deck "synthetic outputs for the late-bias measure\n.param vset=$vset\n"
    foreach {output points} $outputs {
        append deck "v$output $output 0 pwl($points)\nr$output $output 0 1k\n"
    }
    append deck ".csparam vset={vset}\n.control\nset num_threads=1\ntran 50n $stop\n"
    append deck [measure_text]
    append deck ".endc\n.end\n"
    set path [file join $scratch $name.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    catch {exec ngspice -b $path 2>@1} log
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(late_bias_[a-z]+_mv) = (\S+)\s*$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

proc near {figures name expected {tolerance 0.05}} {
    if {![dict exists $figures $name]} {
        error "$name not printed"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        error "$name = $value, expected $expected"
    }
}

# flat outputs at the setting, with an optional plateau on one of them
proc flat {} {
    return {outstep {0 1.2 82u 1.2} outfive {0 1.2 82u 1.2} outtwenty {0 1.2 82u 1.2} outslow {0 1.2 82u 1.2}}
}

case latebias_known_answer {
    set outputs [dict replace [flat] outstep {0 1.2 79u 1.2 79.1u 1.205 82u 1.205}]
    set figures [run_measure known $outputs]
    near $figures late_bias_step_mv 5.0
    near $figures late_bias_five_mv 0.0
    near $figures late_bias_error_mv 5.0
}

case latebias_below_counts_positive {
    set outputs [dict replace [flat] outfive {0 1.2 79u 1.2 79.1u 1.193 82u 1.193}]
    set figures [run_measure below $outputs]
    near $figures late_bias_five_mv 7.0
    near $figures late_bias_error_mv 7.0
}

# the worst of two unequal copies, whichever of them holds the larger figure
proc worst_of_two {name step slow} {
    set outputs [dict replace [flat] outstep [list 0 1.2 79u 1.2 79.1u [expr {1.2 + $step / 1000.0}] 82u [expr {1.2 + $step / 1000.0}]] \
        outslow [list 0 1.2 59u 1.2 59.1u [expr {1.2 - $slow / 1000.0}] 82u [expr {1.2 - $slow / 1000.0}]]]
    set figures [run_measure $name $outputs]
    near $figures late_bias_step_mv $step
    near $figures late_bias_slow_mv $slow
    near $figures late_bias_error_mv [expr {max($step, $slow)}]
}

case latebias_worst_first_smaller {
    worst_of_two worst_a 3.0 9.0
}

case latebias_worst_first_larger {
    worst_of_two worst_b 9.0 3.0
}

# a 50 mV pulse before the ramp copies' window (79 us) and one after the slow copy's (63 us)
# are not counted; one inside the slow copy's window (61 us) is
case latebias_windows {
    set outputs [dict replace [flat] \
        outtwenty {0 1.2 79u 1.2 79.1u 1.25 79.4u 1.25 79.5u 1.2 82u 1.2} \
        outfive {0 1.2 61u 1.2 61.1u 1.25 61.4u 1.25 61.5u 1.2 82u 1.2} \
        outslow {0 1.2 63u 1.2 63.1u 1.25 63.4u 1.25 63.5u 1.2 82u 1.2}]
    set figures [run_measure outside $outputs]
    near $figures late_bias_error_mv 0.0
    set outputs [dict replace [flat] outslow {0 1.2 61u 1.2 61.1u 1.25 61.4u 1.25 61.5u 1.2 82u 1.2}]
    set figures [run_measure inside $outputs]
    near $figures late_bias_slow_mv 50.0
    near $figures late_bias_error_mv 50.0
}

case latebias_setting_from_parameter {
    set outputs {outstep {0 1.0 82u 1.0} outfive {0 1.0 82u 1.0} outtwenty {0 1.0 82u 1.0} outslow {0 1.0 82u 1.0}}
    set figures [run_measure setting $outputs 82u 1.0]
    near $figures late_bias_error_mv 0.0
}

# a run that ends before the windows leaves every figure at 1e6 mV, a miss
case latebias_stopped_run_misses {
    set figures [run_measure stopped [flat] 70u]
    near $figures late_bias_step_mv 1e6 1
    near $figures late_bias_error_mv 1e6 1
}

# a run that ends inside the ramp copies' window, after the slow copy's, is a miss
# for every copy: the window would be read short
case latebias_stopped_in_window_misses {
    set figures [run_measure stopped_late [flat] 81u]
    near $figures late_bias_step_mv 1e6 1
    near $figures late_bias_slow_mv 1e6 1
    near $figures late_bias_error_mv 1e6 1
}

# an output that the run lacks is a miss, not a zero
case latebias_missing_output_misses {
    set outputs [dict remove [flat] outslow]
    set figures [run_measure missing $outputs]
    near $figures late_bias_slow_mv 1e6 1
    near $figures late_bias_error_mv 1e6 1
}

file delete -force $scratch
