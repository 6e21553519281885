# output folder: beside this script unless one is given
set folder [file dirname [file normalize [info script]]]
if {[llength $argv]} {
    set folder [lindex $argv 0]
}
set pi [expr {acos(-1)}]

proc write_case {name columns rows} {
    set handle [open [file join $::folder $name] w]
    set header ""
    foreach column $columns {
        append header [format " %-15s" $column]
    }
    puts $handle $header
    foreach row $rows {
        set line ""
        foreach value $row {
            append line [format " %.9e" $value]
        }
        puts $handle $line
    }
    close $handle
}

# loop gain from poles: A0 / ((1 + jf/f1)(1 + jf/f2)...)
proc pole_rows {gain poles} {
    set rows {}
    for {set index 0} {$index <= 180} {incr index} {
        set frequency [expr {10 ** ($index / 20.0)}]
        set magnitude $gain
        set phase 0.0
        foreach pole $poles {
            set magnitude [expr {$magnitude / hypot(1, $frequency / $pole)}]
            set phase [expr {$phase - atan($frequency / $pole)}]
        }
        lappend rows [list $frequency [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]
    }
    return $rows
}

proc piecewise {points x} {
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x <= $x1} break
    }
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}
}

# loop gain with gain (dB) and phase (degrees) linear in log f between breakpoints on the grid
proc piecewise_rows {gains phases} {
    set rows {}
    for {set index 0} {$index <= 60} {incr index} {
        set x [expr {$index / 10.0}]
        set magnitude [expr {10 ** ([piecewise $gains $x] / 20.0)}]
        set phase [expr {[piecewise $phases $x] * $::pi / 180}]
        lappend rows [list [expr {10 ** $x}] [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]
    }
    return $rows
}

set loop_columns {frequency re im}
set two_pole [pole_rows 1000 {1e3 1e6}]
write_case loop_two_pole.txt $loop_columns $two_pole
write_case loop_three_pole.txt $loop_columns [pole_rows 1000 {1e3 1e6 1e7}]

# unity crossings at 10^2.75, 10^3.25 and 10^3.75 Hz
set three_crossings {0 55 3 -5 3.5 5 6 -45}
write_case loop_falling.txt $loop_columns [piecewise_rows $three_crossings {0 -10 2.5 -112.5 4 -157.5 6 -200}]
write_case loop_rising.txt $loop_columns [piecewise_rows $three_crossings {0 -10 2.5 -157.5 4 -112.5 6 -200}]
write_case loop_wrapped.txt $loop_columns [piecewise_rows {0 45 3 -15 4 -35 5 -8 6 -40} {0 -10 3 -160 4 -200 5 -560 6 -600}]
write_case loop_unstable.txt $loop_columns [piecewise_rows {0 45 3 -15 6 -75} {0 -10 3 -310 6 -400}]
write_case loop_leading.txt $loop_columns [piecewise_rows {0 45 3 -15 6 -75} {0 10 3 250 6 280}]
write_case loop_above.txt $loop_columns [piecewise_rows {0 40 6 10} {0 -10 6 -100}]

# a 120 dB peak at 10 Hz whose phase runs up through +180 at 10^1.47 Hz, unity at 10^3.2 Hz,
# the only real phase crossing at 10^4.2 Hz
write_case loop_peak.txt $loop_columns [piecewise_rows {0 100 1 120 2 60 3.5 -15 6 -65} {0 0 1 10 1.5 190 2 200 3 240 5 140 6 130}]

# unity crossings as above, a phase dip through -180 between the first two, and two real phase
# crossings above the last, the worst first (10^4.25 and 10^5.83 Hz) or last (10^4.75 and 10^5.875 Hz)
set peaked_crossings {0 55 3 -5 3.5 5 4 -5 5 -25 6 -15}
write_case loop_worst_above_first.txt $loop_columns [piecewise_rows $peaked_crossings {0 -10 2.5 -140 3 -200 3.5 -130 4 -160 5 -240 6 -600}]
write_case loop_worst_above_last.txt $loop_columns [piecewise_rows $peaked_crossings {0 -10 2.5 -140 3 -200 3.5 -130 4 -160 4.5 -170 5 -190 6 -590}]

set inverted {}
foreach row $two_pole {
    lassign $row frequency real imaginary
    lappend inverted [list $frequency [expr {-$real}] [expr {-$imaginary}]]
}
write_case loop_inverted.txt $loop_columns $inverted

# garbled loop gains, each from the two-pole case up to 3 MHz
set sweep [lrange $two_pole 0 130]
write_case loop_one_point.txt $loop_columns [lrange $sweep 0 0]
write_case loop_no_im.txt {frequency re} [lmap row $sweep {lrange $row 0 1}]
write_case loop_complex.txt {frequency re re} $sweep
write_case loop_falling_frequency.txt $loop_columns [lreverse $sweep]
set handle [open [file join $folder loop_empty.txt] w]
close $handle
set handle [open [file join $folder loop_header_only.txt] w]
puts $handle " frequency       re              im"
close $handle
set handle [open [file join $folder loop_no_header.txt] w]
foreach row $sweep {
    puts $handle [format " %.9e %.9e %.9e" {*}$row]
}
close $handle
foreach {name bad} {loop_nan.txt -nan loop_text.txt 1.0x loop_short_row.txt ""} {
    set handle [open [file join $folder $name] w]
    puts $handle " frequency       re              im"
    set index 0
    foreach row $sweep {
        if {[incr index] == 100} {
            lset row 2 $bad
            puts $handle [format " %.9e %.9e %s" {*}$row]
        } else {
            puts $handle [format " %.9e %.9e %.9e" {*}$row]
        }
    }
    close $handle
}

# times in units of 10 ns: fine around the edges, coarse on the flat stretches
proc time_grid {segments} {
    set times {0.0}
    foreach {end step} $segments {
        set tick [expr {round([lindex $times end] / 1e-8)}]
        while {$tick < $end} {
            incr tick $step
            lappend times [expr {$tick * 1e-8}]
        }
    }
    return $times
}

# load step: down 0.1 V at 1 us (tau 0.5 us), up 0.15 V at 24 us (tau 0.2 us)
set rows {}
foreach time [time_grid {500 1 2300 10 2800 1 4500 10}] {
    if {$time <= 1e-6 + 1e-15} {
        set value 1.2
    } elseif {$time <= 24e-6 + 1e-15} {
        set value [expr {1.2 - 0.1 * exp(-($time - 1e-6) / 0.5e-6)}]
    } else {
        set value [expr {1.2 + 0.15 * exp(-($time - 24e-6) / 0.2e-6)}]
    }
    lappend rows [list $time $value]
}
write_case settle_steps.txt {time v(vout)} $rows

# ringing, last outside the band below (low) or above (high)
set rows {}
for {set index 0} {$index <= 210} {incr index} {
    set value [piecewise {0 1.0 10 1.3 20 1.15 30 1.2 210 1.2} $index]
    lappend rows [list [expr {$index * 1e-7}] $value [expr {2.4 - $value}]]
}
write_case settle_ringing.txt {time v(low) v(high)} $rows

# 50 mV above a 1.2 V level at 1 us, falling with tau 5 us. Read against its value at 6.5 us
# it settles to 12 mV in 2.8 us, against its settled value in 6.8 us.
set rows {}
foreach time [time_grid {2200 5}] {
    if {$time < 1e-6} {
        set value 1.2
    } else {
        set value [expr {1.2 + 0.05 * exp(-($time - 1e-6) / 5e-6)}]
    }
    lappend rows [list $time $value]
}
write_case settle_slow_tail.txt {time v(vout)} $rows

# ringing at 2 MHz from 1 us, decaying with tau 8 us, still 8 mV peak to peak at 21 us
set rows {}
foreach time [time_grid {2200 2}] {
    if {$time < 1e-6} {
        set value 1.2
    } else {
        set elapsed [expr {$time - 1e-6}]
        set value [expr {1.2 + 0.05 * exp(-$elapsed / 8e-6) * sin(2 * $pi * 2e6 * $elapsed)}]
    }
    lappend rows [list $time $value]
}
write_case settle_ringing_tail.txt {time v(vout)} $rows

# down 0.1 V at 1 us (tau 0.5 us), then a creep from 15 us of 0.9 mV/us (under), 1.1 mV/us (over)
# and -1.1 mV/us (falling)
set rows {}
foreach time [time_grid {500 1 2100 10}] {
    set edge [expr {$time <= 1e-6 + 1e-15 ? 0.0 : -0.1 * exp(-($time - 1e-6) / 0.5e-6)}]
    set creep [expr {max(0.0, $time - 15e-6) * 1e6}]
    lappend rows [list $time [expr {1.2 + $edge + 0.9e-3 * $creep}] \
        [expr {1.2 + $edge + 1.1e-3 * $creep}] [expr {1.2 + $edge - 1.1e-3 * $creep}]]
}
write_case settle_creep.txt {time v(under) v(over) v(falling)} $rows

# settled record with a garbled value in its last microsecond
set handle [open [file join $folder settle_text.txt] w]
puts $handle [format " %-15s %-15s" time v(vout)]
foreach time [time_grid {2100 10}] {
    set value [format %.9e 1.2]
    if {abs($time - 20.5e-6) < 1e-12} {
        set value 1.2x
    }
    puts $handle [format " %.9e %s" $time $value]
}
close $handle

# input ramp from 2 V to 1 V, regulating above 1.45 V
set rows {}
for {set index 0} {$index <= 1000} {incr index} {
    set input [expr {2.0 - $index * 0.001}]
    if {$input >= 1.45} {
        set output [expr {1.2 + 0.005 * ($input - 1.6)}]
    } else {
        set output [expr {1.19925 - 0.5 * (1.45 - $input)}]
    }
    lappend rows [list [expr {$index * 1e-6}] $input $output]
}
write_case dropout_ramp.txt {time v(vin) v(vout)} $rows

# the same regulator on a supply that first rises from 1.4 V
set rising {}
for {set index 0} {$index <= 600} {incr index} {
    lappend rising [list [expr {$index * 1e-6}] [expr {1.4 + $index * 0.001}] 1.2]
}
write_case dropout_rising.txt {time v(vin) v(vout)} [concat $rising [lrange $rows 1 end]]
