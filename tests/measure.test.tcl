set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases tests/cases/measure
set pi [expr {acos(-1)}]

# harness

source [file join $root tests harness.tcl]
set scratch [scratch_folder measure]

proc run {script args} {
    run_script scripts/$script.tcl {*}$args
}

# analytic loop gains: A0 / product of (1 + jf/fi)

proc pole_gain_db {gain poles frequency} {
    set decibels [expr {20 * log10($gain)}]
    foreach pole $poles {
        set decibels [expr {$decibels - 20 * log10(hypot(1, $frequency / $pole))}]
    }
    return $decibels
}

proc pole_phase {poles frequency} {
    set phase 0.0
    foreach pole $poles {
        set phase [expr {$phase - atan($frequency / $pole) * 180 / $::pi}]
    }
    return $phase
}

# root of a falling function of log f, by bisection
proc falling_root {function low high} {
    set low [expr {log10($low)}]
    set high [expr {log10($high)}]
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$function [expr {10 ** $middle}]] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {10 ** (($low + $high) / 2)}
}

proc two_pole_unity {} {
    # |T| = 1 is a quadratic in f squared
    set a [expr {1 / (1e3 * 1e3 * 1e6 * 1e6)}]
    set b [expr {1 / 1e6 + 1 / 1e12}]
    set c [expr {1 - 1000.0 * 1000.0}]
    expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}
}

set two_pole_unity [two_pole_unity]
set two_pole_margin [expr {180 + [pole_phase {1e3 1e6} $two_pole_unity]}]
set two_pole_gain_margin [expr {-[pole_gain_db 1000 {1e3 1e6} 1e9]}]

set three_poles {1e3 1e6 1e7}
set three_pole_unity [falling_root [list pole_gain_db 1000 $three_poles] 1e3 1e8]
set three_pole_margin [expr {180 + [pole_phase $three_poles $three_pole_unity]}]
proc three_pole_phase_above {frequency} {
    expr {[pole_phase $::three_poles $frequency] + 180}
}
set three_pole_phase_crossing [falling_root three_pole_phase_above 1e5 1e9]
set three_pole_gain_margin [expr {-[pole_gain_db 1000 $three_poles $three_pole_phase_crossing]}]

# piecewise cases, from the breakpoints in generate.tcl
set falling_gain_margin [expr {-(5 - 20 * (4 + 2 * 22.5 / 42.5 - 3.5))}]
set rising_gain_margin [expr {-(5 - 20 * (4 + 2 * 67.5 / 87.5 - 3.5))}]
set peak_gain_margin [expr {-(-15 - 20 * (4.2 - 3.5))}]
set worst_above_first [expr {-(-5 - 20 * 0.25)}]
set worst_above_last [expr {-(-25 + 10 * 350 / 400.0)}]
set loop_names {phase_margin_deg unity_hz crossings gain_margin_db}

proc expect_note {result pattern} {
    if {![regexp -line "^note: $pattern" [dict get $result output]]} {
        error "no note matching \"$pattern\""
    }
}

# loop gain

case loop_two_pole {
    set result [run loopgain $cases/loop_two_pole.txt]
    set found [figures $result]
    expect_names $found $loop_names
    expect_near $found phase_margin_deg $two_pole_margin 0.05
    expect_near $found unity_hz $two_pole_unity [expr {0.001 * $two_pole_unity}]
    expect_near $found crossings 1 0
    expect_near $found gain_margin_db $two_pole_gain_margin 0.05
    if {![regexp {note: \S+ the phase never reaches -180} [dict get $result output]]} {
        error "no note on the missing phase crossing"
    }
}

case loop_three_pole {
    set result [run loopgain $cases/loop_three_pole.txt]
    set found [figures $result]
    expect_near $found phase_margin_deg $three_pole_margin 0.05
    expect_near $found unity_hz $three_pole_unity [expr {0.001 * $three_pole_unity}]
    expect_near $found crossings 1 0
    expect_near $found gain_margin_db $three_pole_gain_margin 0.05
    if {[string match "*never reaches*" [dict get $result output]]} {
        error "noted a missing phase crossing"
    }
}

case loop_worst_crossing_last {
    set found [figures [run loopgain $cases/loop_falling.txt]]
    expect_near $found phase_margin_deg 30 0.01
    expect_near $found unity_hz [expr {10 ** 3.75}] 1
    expect_near $found crossings 3 0
    expect_near $found gain_margin_db $falling_gain_margin 0.01
}

case loop_worst_crossing_first {
    set found [figures [run loopgain $cases/loop_rising.txt]]
    expect_near $found phase_margin_deg 30 0.01
    expect_near $found unity_hz [expr {10 ** 2.75}] 0.1
    expect_near $found crossings 3 0
    expect_near $found gain_margin_db $rising_gain_margin 0.01
}

case loop_worst_file_last {
    set found [figures [run loopgain $cases/loop_two_pole.txt $cases/loop_falling.txt]]
    expect_near $found phase_margin_deg 30 0.01
    expect_near $found unity_hz [expr {10 ** 3.75}] 1
    expect_near $found crossings 4 0
    expect_near $found gain_margin_db $falling_gain_margin 0.01
}

case loop_worst_file_first {
    set found [figures [run loopgain $cases/loop_falling.txt $cases/loop_two_pole.txt]]
    expect_near $found phase_margin_deg 30 0.01
    expect_near $found unity_hz [expr {10 ** 3.75}] 1
    expect_near $found crossings 4 0
    expect_near $found gain_margin_db $falling_gain_margin 0.01
}

case loop_gain_margin_level_two {
    set found [figures [run loopgain $cases/loop_wrapped.txt]]
    expect_near $found phase_margin_deg 57.5 0.01
    expect_near $found unity_hz [expr {10 ** 2.25}] 0.05
    expect_near $found crossings 1 0
    expect_near $found gain_margin_db 9.5 0.01
}

case loop_worst_margins_in_different_files {
    foreach files [list "$cases/loop_wrapped.txt $cases/loop_rising.txt" "$cases/loop_rising.txt $cases/loop_wrapped.txt"] {
        set found [figures [run loopgain {*}$files]]
        expect_near $found phase_margin_deg 30 0.01
        expect_near $found unity_hz [expr {10 ** 2.75}] 0.1
        expect_near $found crossings 4 0
        expect_near $found gain_margin_db 9.5 0.01
    }
}

case loop_negative_margins {
    set result [run loopgain $cases/loop_unstable.txt]
    set found [figures $result]
    expect_near $found phase_margin_deg -55 0.01
    expect_near $found unity_hz [expr {10 ** 2.25}] 0.05
    expect_near $found gain_margin_db -11 0.01
    expect_note $result {\S+ the phase crossing at 50.11\d* Hz is kept}
}

case loop_phase_past_plus_180 {
    set result [run loopgain $cases/loop_leading.txt]
    set found [figures $result]
    expect_near $found phase_margin_deg 10 0.01
    expect_near $found unity_hz [expr {10 ** 2.25}] 0.05
    expect_near $found gain_margin_db 75 0.01
    expect_note $result {\S+ the phase crossing at 133.35\d* Hz lies below}
    expect_note $result {\S+ no phase crossing lies above the highest unity crossing \(177.82\d* Hz\)}
}

case loop_peak_below_unity_ignored {
    set result [run loopgain $cases/loop_peak.txt]
    set found [figures $result]
    expect_near $found phase_margin_deg 50 0.01
    expect_near $found unity_hz [expr {10 ** 3.2}] 0.5
    expect_near $found crossings 1 0
    expect_near $found gain_margin_db $peak_gain_margin 0.01
    expect_note $result {\S+ the phase crossing at 29.66\d* Hz lies below}
}

case loop_worst_real_margin_either_order {
    foreach {file expected} [list loop_worst_above_first.txt $worst_above_first loop_worst_above_last.txt $worst_above_last] {
        set found [figures [run loopgain $cases/$file]]
        expect_near $found phase_margin_deg 10 0.01
        expect_near $found unity_hz [expr {10 ** 2.75}] 0.1
        expect_near $found crossings 3 0
        if {[catch {expect_near $found gain_margin_db $expected 0.01} reason]} {
            error "$file: $reason"
        }
    }
    set found [figures [run loopgain $cases/loop_worst_above_last.txt $cases/loop_worst_above_first.txt]]
    expect_near $found gain_margin_db $worst_above_first 0.01
}

case loop_inverted_fails {
    expect_failure [run loopgain $cases/loop_inverted.txt] inverted
}

case loop_no_unity_crossing_fails {
    expect_failure [run loopgain $cases/loop_above.txt] "never crosses unity"
}

case loop_garbled_inputs_fail {
    foreach {file fragment} {
        loop_empty.txt "empty file"
        loop_header_only.txt "no data"
        loop_no_header.txt "column names"
        loop_nan.txt "not a number"
        loop_text.txt "not a number"
        loop_short_row.txt "2 fields for 3 columns"
        loop_one_point.txt "at least 2"
        loop_no_im.txt "no column \"im\""
        loop_complex.txt "appears 2 times"
        loop_falling_frequency.txt "not increasing"
        loop_missing.txt "no such file"
    } {
        if {[catch {expect_failure [run loopgain $cases/$file] $fragment} reason]} {
            error "$file: $reason"
        }
    }
}

case loop_bad_file_among_good_fails {
    expect_failure [run loopgain $cases/loop_two_pole.txt $cases/loop_nan.txt] "not a number"
}

case loop_no_arguments_fails {
    expect_failure [run loopgain] usage
}

# settling

set steps $cases/settle_steps.txt
set first_edge [expr {0.5e-6 * log(0.1 / 0.012)}]
set second_edge [expr {0.2e-6 * log(0.15 / 0.012)}]

case settle_first_edge {
    set found [figures [run settle $steps v(vout) 1e-6 0.012 --end 24e-6]]
    expect_names $found settling_s
    expect_near $found settling_s $first_edge 5e-9
}

case settle_second_edge {
    set found [figures [run settle $steps v(vout) 24e-6 0.012]]
    expect_names $found settling_s
    expect_near $found settling_s $second_edge 3e-9
}

case settle_named_and_scaled {
    set found [figures [run settle $steps v(vout) 1e-6 0.012 --end 24e-6 --name settling_us --scale 1e6]]
    expect_names $found settling_us
    expect_near $found settling_us [expr {$first_edge * 1e6}] 0.005
}

case settle_band_in_percent {
    foreach band {1% 0.012} {
        set found [figures [run settle $steps v(vout) 1e-6 $band 1.2 --end 24e-6]]
        expect_near $found settling_s $first_edge 1e-9
    }
}

case settle_final_given {
    set found [figures [run settle $steps v(vout) 1e-6 0.012 1.19 --end 24e-6]]
    expect_near $found settling_s [expr {0.5e-6 * log(0.1 / 0.022)}] 1e-9
}

case settle_inside_from_start {
    set found [figures [run settle $steps v(vout) 3e-6 0.012 --end 24e-6]]
    expect_near $found settling_s 0 0
}

case settle_last_exit_below_and_above {
    foreach column {v(low) v(high)} {
        set found [figures [run settle $cases/settle_ringing.txt $column 0 0.012]]
        expect_near $found settling_s 2.76e-6 1e-12
    }
}

proc settled_note {result} {
    if {![regexp -line {^note: settled value (\S+), (\S+) mV peak to peak} [dict get $result output] -> level swing]} {
        error "no note on the settled value"
    }
    list $level $swing
}

# the final value is the mean of 1.2 + 50 mV exp(-t / 5 us) from 20 to 21 us after the edge
case settle_slow_tail {
    set tail $cases/settle_slow_tail.txt
    set level [expr {1.2 + 0.05 * 5 * (exp(-4.0) - exp(-4.2))}]
    set expected [expr {5e-6 * log(0.05 / (0.012 + $level - 1.2))}]
    set result [run settle $tail v(vout) 1e-6 0.012 --end 22e-6]
    set found [figures $result]
    expect_near $found settling_s $expected 5e-9
    lassign [settled_note $result] noted swing
    if {abs($noted - $level) > 2e-6 || abs($swing - 0.166) > 0.001} {
        error "settled value $noted with $swing mV, expected [format %.6g $level] with 0.166 mV"
    }
    expect_failure [run settle $tail v(vout) 1e-6 0.012 --end 6.5e-6] "short of the 20 us"
}

case settle_tail_not_flat_fails {
    expect_failure [run settle $cases/settle_ringing_tail.txt v(vout) 1e-6 0.012] "7.94 mV peak to peak"
}

# a creep of 0.9 mV over the last microsecond passes, 1.1 mV either way fails
case settle_flatness_limit {
    set result [run settle $cases/settle_creep.txt v(under) 1e-6 0.012]
    set found [figures $result]
    expect_near $found settling_s [expr {0.5e-6 * log(0.1 / (0.012 - 0.9e-3 * 5.5))}] 5e-9
    lassign [settled_note $result] noted swing
    if {abs($noted - (1.2 + 0.9e-3 * 5.5)) > 1e-6 || abs($swing - 0.9) > 1e-3} {
        error "settled value $noted with $swing mV, expected 1.20495 with 0.9 mV"
    }
    foreach column {v(over) v(falling)} {
        if {[catch {expect_failure [run settle $cases/settle_creep.txt $column 1e-6 0.012] "1.1 mV peak to peak"} reason]} {
            error "$column: $reason"
        }
    }
}

case settle_bad_inputs_fail {
    foreach {arguments fragment} [list \
        [list $steps v(vout) 1e-6 0.012 1.25 --end 24e-6] "never settled" \
        [list $steps v(vout) 1e-6 0.012 --end 20e-6] "short of the 20 us" \
        [list $steps v(vout) 1e-6 0.012 --end 5e-5] "after the record" \
        [list $steps v(vout) 5e-6 0.012 --end 1e-6] "not after start" \
        [list $steps v(vin) 1e-6 0.012] "no column \"v(vin)\"" \
        [list $steps v(vout) 5e-5 0.012] "outside the record" \
        [list $steps v(vout) 1e-6 abc] "not a number" \
        [list $steps v(vout) 1e-6 0] "must be positive" \
        [list $steps v(vout) 1e-6 -1%] "must be positive" \
        [list $steps v(vout) 1e-6 0.012 x1.2] "not a number" \
        [list $steps v(vout) 1e-6 0.012 --bogus 1] "unknown option" \
        [list $steps v(vout) 1e-6 0.012 --name 9lives] "must be a word" \
        [list $steps v(vout) 1e-6 0.012 --scale 0] "must be positive" \
        [list $steps v(vout) 1e-6 0.012 --name] "needs a value" \
        [list $steps v(vout) 1e-6] usage \
        [list $cases/settle_text.txt v(vout) 1e-6 0.012] "line 207 field is not a number" \
        [list $cases/loop_empty.txt v(vout) 1e-6 0.012] "empty file" \
        [list $cases/settle_missing.txt v(vout) 1e-6 0.012] "no such file" \
    ] {
        if {[catch {expect_failure [run settle {*}$arguments] $fragment} reason]} {
            error "[lrange $arguments 1 end]: $reason"
        }
    }
}

# dropout

set ramp $cases/dropout_ramp.txt

case dropout_default_reference {
    set found [figures [run dropout $ramp v(vin) v(vout)]]
    expect_names $found {dropout_mv dropout_vin}
    expect_near $found dropout_mv 227.5 0.05
    expect_near $found dropout_vin 1.4035 5e-5
}

case dropout_reference_and_fraction_given {
    set found [figures [run dropout $ramp v(vin) v(vout) 1.8 0.05]]
    expect_near $found dropout_mv 192.45 0.05
    expect_near $found dropout_vin 1.3334 5e-5
}

case dropout_bad_inputs_fail {
    foreach {arguments fragment} [list \
        [list $ramp v(vout) v(vin)] "never comes down to 1.6" \
        [list $ramp v(vin) v(vout) 2.5] "never comes down to 2.5" \
        [list $cases/dropout_rising.txt v(vin) v(vout)] "rises at sample" \
        [list $ramp v(vin) v(vout) 1.6 0.9] "never falls" \
        [list $ramp v(vin) v(vout) 1.6 1.5] "below 1" \
        [list $ramp v(vin) v(vout) 1.6 x] "not a number" \
        [list $ramp v(vin) v(out)] "no column \"v(out)\"" \
        [list $ramp v(vin)] usage \
        [list $cases/loop_nan.txt frequency re] "not a number" \
        [list $cases/dropout_missing.txt v(vin) v(vout)] "no such file" \
    ] {
        if {[catch {expect_failure [run dropout {*}$arguments] $fragment} reason]} {
            error "[lrange $arguments 1 end]: $reason"
        }
    }
}

# worst of named figures

proc figure_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

case worst_picks_either_order {
    foreach text [list "settling_rise_us = 2.5\nsettling_fall_us = 4.125\n" "settling_fall_us = 4.125\nsettling_rise_us = 2.5\n"] {
        set path [figure_file order.txt $text]
        set found [figures [run worst --from $path settling_us max settling_rise_us settling_fall_us]]
        expect_names $found {settling_rise_us settling_fall_us settling_us}
        expect_near $found settling_us 4.125 1e-9
        expect_near $found settling_rise_us 2.5 1e-9
        set found [figures [run worst --from $path lowest_us min settling_rise_us settling_fall_us]]
        expect_near $found lowest_us 2.5 1e-9
    }
}

case worst_negative_values {
    set path [figure_file negative.txt "first = -3\nsecond = -7.5\nother = 100\n"]
    set found [figures [run worst --from $path most max first second]]
    expect_near $found most -3 1e-9
    set found [figures [run worst --from $path least min first second]]
    expect_near $found least -7.5 1e-9
}

case worst_bad_inputs_fail {
    set good [figure_file good.txt "a = 1\nb = 2\n"]
    set twice [figure_file twice.txt "a = 1\na = 3\nb = 2\n"]
    set garbled [figure_file garbled.txt "a = 1\nb = fast\n"]
    foreach {arguments fragment} [list \
        [list --from $good out max a c] "no figure c" \
        [list --from $twice out max a b] "given twice" \
        [list --from $garbled out max a b] "not a number" \
        [list --from $good out biggest a b] "max or min" \
        [list --from $good out max] usage \
        [list --from [file join $::scratch absent.txt] out max a b] "no such file" \
    ] {
        if {[catch {expect_failure [run worst {*}$arguments] $fragment} reason]} {
            error "$arguments: $reason"
        }
    }
}

# committed cases match their generator

case measure_cases_current {
    set generated [file join $scratch generated]
    file mkdir $generated
    exec [info nameofexecutable] $cases/generate.tcl $generated
    set made [lsort [lmap path [glob -directory $generated *] {file tail $path}]]
    set kept [lsort [lmap path [glob -directory $cases *.txt] {file tail $path}]]
    if {$made ne $kept} {
        error "generated [llength $made] files, committed [llength $kept]"
    }
    foreach name $made {
        foreach path [list $generated/$name $cases/$name] {
            set handle [open $path]
            lappend texts($name) [read $handle]
            close $handle
        }
        if {[lindex $texts($name) 0] ne [lindex $texts($name) 1]} {
            error "$name differs from generate.tcl output"
        }
    }
}

file delete -force $scratch
exit 0
