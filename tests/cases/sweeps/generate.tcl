# writes the piecewise-linear records of tests/sweeps.test.tcl beside this script
set folder [file dirname [file normalize [info script]]]

# breakpoints are in us and V, and the record holds every 0.1 us between them
proc write_record {name column breakpoints {bad ""}} {
    set handle [open [file join $::folder $name] w]
    puts $handle [format " %-15s %-15s" time $column]
    set end [lindex $breakpoints end-1]
    for {set tick 0} {$tick <= round($end * 10)} {incr tick} {
        set time [expr {$tick / 10.0}]
        foreach {time0 value0} [lrange $breakpoints 0 end-2] {time1 value1} [lrange $breakpoints 2 end] {
            if {$time <= $time1} break
        }
        set value [expr {$value0 + ($value1 - $value0) * ($time - $time0) / ($time1 - $time0)}]
        if {$bad ne "" && $tick == 100} {
            puts $handle [format " %.9e %s" [expr {$time * 1e-6}] $bad]
        } else {
            puts $handle [format " %.9e %.9e" [expr {$time * 1e-6}] $value]
        }
    }
    close $handle
}

# load steps at 1 us and released at 22 us
set deepest_first {
    0 1.2 1.0 1.2 1.2 1.08 2.2 1.215 2.6 1.19 3.0 1.195
    22.0 1.195 22.1 1.345 23.0 1.19 23.5 1.2 43.0 1.2
}
write_record load_step.txt output $deepest_first
write_record load_deepest_last.txt output {
    0 1.2 1.0 1.2 1.1 1.10 1.5 1.18 3.0 1.07 4.0 1.195
    22.0 1.195 22.1 1.30 22.5 1.21 24.0 1.36 25.0 1.2 43.0 1.2
}
write_record load_ringing_tail.txt output {
    0 1.2 1.0 1.2 1.2 1.08 3.0 1.195 22.0 1.195 22.1 1.345 23.0 1.2
    42.0 1.2 42.25 1.204 42.5 1.196 42.75 1.204 43.0 1.196
}
write_record load_short.txt output [lrange $deepest_first 0 end-2]
write_record load_text.txt output $deepest_first 1.2x

# line steps at 5 us and 55 us
write_record line_step.txt output {
    0 1.2 5 1.2 5.5 1.24 6.5 1.19 8 1.205 55 1.205 55.5 1.18 56.5 1.21 58 1.2 105 1.2
}
write_record line_larger_second.txt output {
    0 1.2 5 1.2 5.5 1.188 6.5 1.23 8 1.204 55 1.204 55.5 1.212 56.5 1.169 58 1.2 105 1.2
}
write_record line_unsettled.txt output {
    0 1.2 5 1.2 5.5 1.24 8 1.205 50 1.205 55 1.225 55.5 1.18 58 1.2 105 1.2
}
write_record line_text.txt output {0 1.2 5 1.2 5.5 1.24 8 1.205 105 1.205} nan
