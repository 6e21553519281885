source [file join [file dirname [file normalize [info script]]] measure.tcl]

# the load testbench reads its level before the step over the last 0.5 us
set step_lead 0.5e-6

proc window_mean {times values start end} {
    lassign [window_record $times $values $start $end] window_times window_values
    expr {[trapezoid_area $window_times $window_values] / ($end - $start)}
}

proc require_inside {times time what} {
    if {$time <= [lindex $times 0] || $time >= [lindex $times end]} {
        error "$what $time lies outside the record ([lindex $times 0] to [lindex $times end])"
    }
}

# undershoot below the level before RISE, up to the release at FALL
proc load_undershoot {times values rise fall} {
    require_inside $times [expr {$rise - $::step_lead}] "the level before the step, from"
    require_inside $times $fall "the release"
    if {$fall <= $rise} {
        error "the release at $fall does not follow the step at $rise"
    }
    set before [window_mean $times $values [expr {$rise - $::step_lead}] $rise]
    set loaded [lindex [window_record $times $values $rise $fall] 1]
    expr {$before - [tcl::mathfunc::min {*}$loaded]}
}

# overshoot after the release at FALL above the level the record ends at
proc load_overshoot {times values fall} {
    require_inside $times $fall "the release"
    set released [lindex [window_record $times $values $fall [lindex $times end]] 1]
    set level [lindex [settled_level $times $values $::settle_window] 0]
    expr {[tcl::mathfunc::max {*}$released] - $level}
}

# settling after an edge at START, with the record cut at END where another edge follows
proc edge_settling {times values start end band} {
    require_inside $times $start "the edge"
    if {$end ne ""} {
        lassign [clip_record $times $values $end] times values
    }
    set final [lindex [settled_final $times $values $start] 0]
    settling_time $times $values $start $band $final
}

# VOUT's largest signed distance from its level over the microsecond before START, up to END
proc line_step_deviation {times values start end} {
    require_inside $times [expr {$start - $::settle_window}] "the level before the step, from"
    lassign [clip_record $times $values $start] lead_times lead_values
    lassign [settled_level $lead_times $lead_values $::settle_window] before swing
    if {$swing > $::settle_flatness} {
        error [format "VOUT moves %.3g mV in the %g us before the step at %g us, so it has not settled" \
            [expr {$swing * 1e3}] [expr {$::settle_window * 1e6}] [expr {$start * 1e6}]]
    }
    set window [lindex [window_record $times $values $start $end] 1]
    set above [expr {[tcl::mathfunc::max {*}$window] - $before}]
    set below [expr {[tcl::mathfunc::min {*}$window] - $before}]
    expr {$above >= -$below ? $above : $below}
}

proc read_record {path column args} {
    set wave [read_waveform $path]
    set times [waveform_column $wave time]
    require_points $path $times 2
    require_increasing $path time $times 0
    concat [list $times] [lmap name [concat [list $column] $args] {waveform_column $wave $name}]
}

# index of the first sample with VOUT more than MARGIN below ground or above VIN, or empty. A run
# that ngspice finishes can still have diverged, and its record means nothing from there on.
proc rail_exit {outputs supplies margin} {
    set index 0
    foreach output $outputs supply $supplies {
        if {$output < -$margin || $output > $supply + $margin} {
            return $index
        }
        incr index
    }
    return ""
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    front_end {
        set kind [lindex $argv 0]
        set usage "usage: tclsh scripts/steps.tcl load FILE COLUMN RISE FALL BAND | line FILE COLUMN FIRST SECOND"
        if {$kind eq "load" && [llength $argv] == 6} {
            lassign $argv - path column rise fall band
            set rise [parse_number $rise "step time"]
            set fall [parse_number $fall "release time"]
            set band [parse_positive $band band]
            lassign [read_record $path $column] times values
            figure undershoot_mv [expr {[load_undershoot $times $values $rise $fall] * 1e3}]
            figure overshoot_mv [expr {[load_overshoot $times $values $fall] * 1e3}]
            figure rise_settling_us [expr {[edge_settling $times $values $rise $fall $band] * 1e6}]
            figure fall_settling_us [expr {[edge_settling $times $values $fall {} $band] * 1e6}]
        } elseif {$kind eq "line" && [llength $argv] == 5} {
            lassign $argv - path column first second
            set first [parse_number $first "first step time"]
            set second [parse_number $second "second step time"]
            if {$second <= $first} {
                error "the second step at $second does not follow the first at $first"
            }
            lassign [read_record $path $column] times values
            figure first_deviation_mv [expr {[line_step_deviation $times $values $first $second] * 1e3}]
            figure second_deviation_mv [expr {[line_step_deviation $times $values $second [lindex $times end]] * 1e3}]
        } else {
            error $usage
        }
    }
}
