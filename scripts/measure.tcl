proc is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# scan rather than expr, because expr reads a leading zero as octal
proc parse_number {text what} {
    if {![is_number $text]} {
        error "$what is not a number: \"$text\""
    }
    set value [scan $text %g]
    if {abs($value) > 1e300} {
        error "$what is out of range: $text"
    }
    return $value
}

proc parse_positive {text what} {
    set value [parse_number $text $what]
    if {$value <= 0} {
        error "$what must be positive: $text"
    }
    return $value
}

proc between {first second fraction} {
    expr {$first + ($second - $first) * $fraction}
}

# waveform files

proc read_waveform {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set names {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {![llength $names]} {
            if {[is_number [lindex $fields 0]]} {
                error "$path: line $number holds numbers where the column names belong"
            }
            set names $fields
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "$path: line $number has [llength $fields] fields for [llength $names] columns"
        }
        set row {}
        foreach field $fields {
            lappend row [parse_number $field "$path: line $number field"]
        }
        lappend rows $row
    }
    if {![llength $names]} {
        error "$path: empty file"
    }
    if {![llength $rows]} {
        error "$path: no data below the column names"
    }

    set columns {}
    for {set index 0} {$index < [llength $names]} {incr index} {
        set column {}
        foreach row $rows {
            lappend column [lindex $row $index]
        }
        lappend columns $column
    }
    dict create path $path names $names columns $columns
}

proc waveform_column {wave name} {
    set path [dict get $wave path]
    set names [dict get $wave names]
    set indices [lsearch -all -exact $names $name]
    if {![llength $indices]} {
        error "$path: no column \"$name\" (columns: [join $names {, }])"
    }
    # wrdata writes a complex vector as two columns under one name
    if {[llength $indices] > 1} {
        error "$path: column \"$name\" appears [llength $indices] times"
    }
    lindex [dict get $wave columns] [lindex $indices 0]
}

proc require_points {path values count} {
    if {[llength $values] < $count} {
        error "$path: [llength $values] points, at least $count are needed"
    }
}

proc require_increasing {path name values strict} {
    set previous ""
    foreach value $values {
        if {$previous ne "" && ($value < $previous || ($strict && $value == $previous))} {
            error "$path: $name is not increasing at $value"
        }
        set previous $value
    }
}

# value at a time, interpolated linearly
proc value_at {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $time > [lindex $times end]} {
        error "time $time lies outside the record ([lindex $times 0] to [lindex $times end])"
    }
    if {$index == [llength $times] - 1} {
        return [lindex $values end]
    }
    set time0 [lindex $times $index]
    set time1 [lindex $times $index+1]
    if {$time1 == $time0} {
        return [lindex $values $index+1]
    }
    between [lindex $values $index] [lindex $values $index+1] [expr {($time - $time0) / ($time1 - $time0)}]
}

# loop gain

proc loop_gain_margins {path} {
    set wave [read_waveform $path]
    set frequencies [waveform_column $wave frequency]
    set reals [waveform_column $wave re]
    set imaginaries [waveform_column $wave im]
    require_points $path $frequencies 2
    require_increasing $path frequency $frequencies 1
    if {[lindex $frequencies 0] <= 0} {
        error "$path: frequency [lindex $frequencies 0] is not positive"
    }

    # gain in dB, phase unwrapped from the lowest frequency
    set logs {}
    set gains {}
    set phases {}
    foreach frequency $frequencies real $reals imaginary $imaginaries {
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0} {
            error "$path: the loop gain is zero at $frequency Hz"
        }
        set angle [expr {atan2($imaginary, $real) * 180 / acos(-1)}]
        if {[llength $phases]} {
            set step [expr {$angle - $last_angle}]
            set step [expr {$step - 360 * ceil(($step - 180) / 360.0)}]
            set phase [expr {[lindex $phases end] + $step}]
        } else {
            set phase [expr {$angle <= -180 ? $angle + 360 : $angle}]
        }
        set last_angle $angle
        lappend logs [expr {log10($frequency)}]
        lappend gains [expr {20 * log10($magnitude)}]
        lappend phases $phase
    }

    # an inverted loop gain would report margins above 180 degrees and pass
    set first_phase [lindex $phases 0]
    if {abs($first_phase) >= 90} {
        error "$path: the phase at the lowest frequency is [format %.1f $first_phase] degrees, so the loop gain is inverted or the sweep starts above its first pole"
    }

    set unity {}
    set phase_crossings {}
    for {set index 1} {$index < [llength $logs]} {incr index} {
        set previous [expr {$index - 1}]
        set log0 [lindex $logs $previous]
        set log1 [lindex $logs $index]
        set gain0 [lindex $gains $previous]
        set gain1 [lindex $gains $index]
        set phase0 [lindex $phases $previous]
        set phase1 [lindex $phases $index]

        if {($gain0 >= 0) != ($gain1 >= 0)} {
            set fraction [expr {$gain0 / ($gain0 - $gain1)}]
            set frequency [expr {10 ** [between $log0 $log1 $fraction]}]
            # a phase that has run past +180 is as close to instability as one below -180
            set margin [expr {180 + [between $phase0 $phase1 $fraction]}]
            set margin [expr {$margin - 360 * ceil(($margin - 180) / 360.0)}]
            lappend unity [list $frequency $margin]
        }

        # steps are below 180 degrees, so at most one odd multiple of 180 lies between
        set level [expr {180 + 360 * floor((max($phase0, $phase1) - 180) / 360.0)}]
        if {min($phase0, $phase1) < $level} {
            set fraction [expr {($level - $phase0) / ($phase1 - $phase0)}]
            set frequency [expr {10 ** [between $log0 $log1 $fraction]}]
            lappend phase_crossings [list $frequency [expr {-[between $gain0 $gain1 $fraction]}]]
        }
    }

    dict create unity $unity phase $phase_crossings \
        highest_frequency [lindex $frequencies end] highest_margin [expr {-[lindex $gains end]}]
}

# The gain margin is read at the phase crossings above the highest unity crossing, where the
# loop gain has fallen below unity. A crossing below it is left out, because a broken loop can
# peak far above unity with its phase running through 180 degrees while the closed loop is
# stable. Where a unity crossing has a negative phase margin the loop is already unstable, and
# the phase crossing just below that unity crossing is kept, so the figure stays negative.
proc gain_margin_crossings {margins} {
    set unity [dict get $margins unity]
    if {![llength $unity]} {
        error "no unity crossing, so no gain margin can be placed"
    }
    set highest_unity [tcl::mathfunc::max {*}[lmap crossing $unity {lindex $crossing 0}]]

    set above {}
    set below {}
    foreach crossing [dict get $margins phase] {
        if {[lindex $crossing 0] > $highest_unity} {
            lappend above $crossing
        } else {
            lappend below $crossing
        }
    }

    set unstable {}
    foreach crossing $unity {
        lassign $crossing frequency margin
        if {$margin >= 0} continue
        set nearest {}
        foreach candidate $below {
            if {[lindex $candidate 0] < $frequency} {
                set nearest $candidate
            }
        }
        if {[llength $nearest] && $nearest ni $unstable} {
            lappend unstable $nearest
        }
    }
    set ignored [lmap crossing $below {
        if {$crossing in $unstable} continue
        set crossing
    }]

    dict create highest_unity $highest_unity counted [concat $above $unstable] \
        unstable $unstable ignored $ignored
}

# settling

proc clip_record {times values end} {
    if {$end > [lindex $times end]} {
        error "end time $end lies after the record ([lindex $times end])"
    }
    set last [lsearch -sorted -real -bisect $times $end]
    if {$last < 1} {
        error "end time $end leaves fewer than 2 points"
    }
    set clipped_times [lrange $times 0 $last]
    set clipped_values [lrange $values 0 $last]
    if {[lindex $times $last] < $end} {
        lappend clipped_values [value_at $times $values $end]
        lappend clipped_times $end
    }
    list $clipped_times $clipped_values
}

# the record from start to end, with both ends interpolated
proc window_record {times values start end} {
    lassign [clip_record $times $values $end] times values
    set first [expr {[lsearch -sorted -real -bisect $times $start] + 1}]
    list [concat [list $start] [lrange $times $first end]] \
        [concat [list [value_at $times $values $start]] [lrange $values $first end]]
}

proc trapezoid_area {times values} {
    set area 0.0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set area [expr {$area + ([lindex $times $index] - [lindex $times $index-1]) \
            * ([lindex $values $index] + [lindex $values $index-1]) / 2.0}]
    }
    return $area
}

# time-weighted mean and peak-to-peak swing over the last stretch of the record
proc settled_level {times values window} {
    set end [lindex $times end]
    set begin [expr {$end - $window}]
    if {$begin < [lindex $times 0]} {
        error "the record is shorter than the [format %g [expr {$window * 1e6}]] us over which its final value is taken"
    }
    lassign [window_record $times $values $begin $end] tail_times tail_values
    set area [trapezoid_area $tail_times $tail_values]
    set swing [expr {[tcl::mathfunc::max {*}$tail_values] - [tcl::mathfunc::min {*}$tail_values]}]
    list [expr {$area / $window}] $swing
}

# The final value is the level the output settles to at the new load, read from the last
# microsecond of a record that runs on for 20 us. A record cut short would take a slow
# tail for the final value and pass it.
set settle_after 20e-6
set settle_window 1e-6
set settle_flatness 1e-3

proc settled_final {times values start} {
    global settle_after settle_window settle_flatness
    set end_time [lindex $times end]
    if {$end_time - $start < $settle_after * (1 - 1e-9)} {
        error [format "the record ends %g us after the start time, short of the %g us that a settled value needs" \
            [expr {($end_time - $start) * 1e6}] [expr {$settle_after * 1e6}]]
    }
    lassign [settled_level $times $values $settle_window] level swing
    if {$swing > $settle_flatness} {
        error [format "the last %g us of the record moves %.3g mV peak to peak, more than %g mV, so it has not settled" \
            [expr {$settle_window * 1e6}] [expr {$swing * 1e3}] [expr {$settle_flatness * 1e3}]]
    }
    list $level $swing
}

proc settling_time {times values start band final} {
    if {$start < [lindex $times 0] || $start >= [lindex $times end]} {
        error "start time $start lies outside the record ([lindex $times 0] to [lindex $times end])"
    }
    set first [expr {[lsearch -sorted -real -bisect $times $start] + 1}]
    set window_times [concat [list $start] [lrange $times $first end]]
    set window_values [concat [list [value_at $times $values $start]] [lrange $values $first end]]

    set last_outside -1
    set index 0
    foreach value $window_values {
        if {abs($value - $final) > $band} {
            set last_outside $index
        }
        incr index
    }
    if {$last_outside < 0} {
        return 0.0
    }
    if {$last_outside == [llength $window_values] - 1} {
        error "the signal is still outside $final +- $band at the end of the record, so it never settled"
    }

    set value0 [lindex $window_values $last_outside]
    set value1 [lindex $window_values $last_outside+1]
    set boundary [expr {$value0 > $final ? $final + $band : $final - $band}]
    set fraction [expr {($boundary - $value0) / ($value1 - $value0)}]
    set time [between [lindex $window_times $last_outside] [lindex $window_times $last_outside+1] $fraction]
    expr {$time - $start}
}

# dropout

proc dropout_point {inputs outputs reference_input fraction} {
    # a rising stretch would let the reference come from before the output settles
    set count [llength $inputs]
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $inputs $index] > [lindex $inputs $index-1]} {
            error "the input rises at sample $index, so it is not a ramp down"
        }
    }

    # output at the reference input, on the way down
    set reference_index -1
    for {set index 0} {$index < $count} {incr index} {
        set input [lindex $inputs $index]
        if {$input == $reference_input} {
            set reference_index $index
            set reference_output [lindex $outputs $index]
            break
        }
        if {$index + 1 < $count && $input > $reference_input && [lindex $inputs $index+1] < $reference_input} {
            set reference_index $index
            set ratio [expr {($reference_input - $input) / ([lindex $inputs $index+1] - $input)}]
            set reference_output [between [lindex $outputs $index] [lindex $outputs $index+1] $ratio]
            break
        }
    }
    if {$reference_index < 0} {
        error "the input never comes down to $reference_input V"
    }
    if {$reference_output <= 0} {
        error "the output is $reference_output V at the reference input, so no fraction of it can be taken"
    }

    # first fall below the threshold after the reference
    set threshold [expr {$reference_output * (1 - $fraction)}]
    set input0 $reference_input
    set output0 $reference_output
    for {set index [expr {$reference_index + 1}]} {$index < $count} {incr index} {
        set input1 [lindex $inputs $index]
        set output1 [lindex $outputs $index]
        if {$output1 <= $threshold} {
            set ratio [expr {($threshold - $output0) / ($output1 - $output0)}]
            set input [between $input0 $input1 $ratio]
            return [list $input $threshold $reference_output]
        }
        set input0 $input1
        set output0 $output1
    }
    error "the output never falls below $threshold V ([expr {$fraction * 100}]% under $reference_output V)"
}

# worst of named figures

proc worst_of {lines names mode} {
    if {$mode ni {max min}} {
        error "the worst is max or min, not $mode"
    }
    set found {}
    foreach line $lines {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $names} {
            if {[dict exists $found $name]} {
                error "$name is given twice"
            }
            dict set found $name [parse_number $value $name]
        }
    }
    set worst ""
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no figure $name"
        }
        set value [dict get $found $name]
        if {$worst eq "" || ($mode eq "max" ? $value > $worst : $value < $worst)} {
            set worst $value
        }
    }
    return $worst
}

# front ends

proc figure {name value} {
    if {$value != $value || abs($value) > 1e300} {
        error "$name has no finite value ($value)"
    }
    lappend ::measure_output "$name = [format %.6g $value]"
}

proc note {text} {
    lappend ::measure_output "note: $text"
}

# output is held back until every figure is known, so an error prints none
proc front_end {body} {
    set ::measure_output {}
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "error: $message"
        exit 1
    }
    if {[llength $::measure_output]} {
        puts [join $::measure_output \n]
    }
    exit 0
}
