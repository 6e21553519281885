set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/extract.tcl
set cases tests/cases/model

source [file join $root tests harness.tcl]

proc near {what value expected tolerance} {
    if {![string is double -strict $value] || abs($value - $expected) > abs($expected) * $tolerance} {
        error "$what = $value, expected $expected within [expr {$tolerance * 100}] %"
    }
}

proc omega {frequency} {
    expr {2 * $::pi * $frequency}
}

# complex helpers for the known answers
proc times {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

# ideal stages: gm1 30 uS, r1 43 MOhm, c1 0.4 pF, cm 12 pF, gm2 134 uS; drive a gain of 3 - 2j
proc stages {frequency} {
    set w [omega $frequency]
    set pole [complex_divide [list [expr {30e-6 * 43e6}] 0] [list 1 [expr {$w * 43e6 * 12.4e-12}]]]
    set v1_out [complex_divide [list 0 [expr {$w * 12e-12 * 43e6}]] [list 1 [expr {$w * 43e6 * 12.4e-12}]]]
    dict create fb_v2 [complex_scale $pole 134e-6] fb_out [times $pole [list 0 [expr {$w * 12e-12}]]] \
        ga_fb [times $pole {3 -2}] ga_out [times $v1_out {3 -2}] v1_out $v1_out
}

proc stage_answer {{sign 1}} {
    set low [stages 1e-3]
    set mid [stages 10e3]
    stage_fit [complex_scale [dict get $low fb_v2] $sign] [complex_scale [dict get $mid fb_v2] $sign] \
        [dict get $mid fb_out] [dict get $mid ga_fb] [dict get $mid ga_out] 1e-3 10e3 12e-12
}

# stages
case stage_known {
    set fit [stage_answer]
    near gm1 [dict get $fit gm1_s] 30e-6 0.01
    near r1 [dict get $fit r1_ohm] 43e6 0.01
    near c1 [dict get $fit c1_f] 0.4e-12 0.05
    near gm2 [dict get $fit gm2_s] 134e-6 0.01
}
case stage_inverted {
    fails "inverted" {stage_answer -1}
}

# drives and buffers
case drive_known {
    set stage [stage_answer]
    set v1_out [dict get [stages 300e3] v1_out]
    set w [omega 300e3]
    set high [complex_divide [list 0 [expr {$w * 0.5e-6 * 3.5}]] [list 1 [expr {$w * 0.5e-6}]]]
    lassign [drive_fit [times [complex_scale $high -1] $v1_out] 300e3 $stage 12e-12 -1 "drive"] gain tau
    near gain $gain 3.5 0.01
    near tau $tau 0.5e-6 0.01
}
case drive_sign {
    set stage [stage_answer]
    set v1_out [dict get [stages 300e3] v1_out]
    set w [omega 300e3]
    set high [complex_divide [list 0 [expr {$w * 0.5e-6 * 3.5}]] [list 1 [expr {$w * 0.5e-6}]]]
    fails "positive gain" {drive_fit [times $high $v1_out] 300e3 $stage 12e-12 -1 "drive"}
}
case high_pass_record {
    set wave [read_waveform $cases/ac_highpass.txt]
    lassign [high_pass_fit [ac_value $wave drive 300e3] 300e3 "drive"] gain tau
    near gain $gain 3.5 0.02
    near tau $tau 0.5e-6 0.02
}
case buffer_known {
    set w [omega 3e6]
    set node [list 40e-6 [expr {$w * 12e-12}]]
    set value [complex_divide [times {400e-6 0} $node] [list [expr {440e-6}] [expr {$w * 12e-12}]]]
    set dc [list [expr {400e-6 * 40e-6 / 440e-6}] 0]
    lassign [buffer_fit $dc $value 3e6 "booster"] gm conductance capacitance
    near gm $gm 400e-6 0.01
    near conductance $conductance 40e-6 0.01
    near capacitance $capacitance 12e-12 0.01
}
case buffer_falling {
    fails "does not rise" {buffer_fit {36e-6 0} {30e-6 -5e-6} 3e6 "booster"}
}
case sink_known {
    set knee 0.09
    set current [expr {20e-6 * tanh(0.15 / $knee)}]
    set conductance [expr {20e-6 / $knee / pow(cosh(0.15 / $knee), 2)}]
    lassign [sink_fit $current $conductance 0.15] largest fitted
    near largest $largest 20e-6 0.01
    near knee $fitted $knee 0.01
}
case sink_impossible {
    fails "cannot show" {sink_fit 17e-6 200e-6 0.15}
}
case coupling_known {
    set follow [expr {1.0 / (1 + pow([omega 1e6] * 0.5e-6, 2))}]
    lassign [coupling_split 5.2e-12 [expr {0.4e-12 + 4.8e-12 * $follow}] 1e6 0.5e-6] c1 coupling
    near c1 $c1 0.4e-12 0.01
    near coupling $coupling 4.8e-12 0.01
}
case coupling_rising {
    fails "does not fall" {coupling_split 1e-12 2e-12 1e6 0.5e-6}
}
case drive_limit_known {
    near limit [drive_limit [expr {0.5 * tanh(0.8 / 0.5)}] 0.8] 0.5 0.01
    near unlimited [drive_limit 0.9 0.8] 10.0 0
}
case drive_limit_falling {
    fails "does not rise" {drive_limit -0.1 0.8}
}

# pass device, gate and drain
case ekv_known {
    set wave [read_waveform $cases/ekv_curve.txt]
    set fit [ekv_fit [waveform_column $wave gate] [waveform_column $wave current] 1e-6 10e-6 10e-3 20e-3]
    near vt [dict get $fit vt_v] 0.6 0.002
    near nut [dict get $fit nut_v] 0.04 0.005
    near is [dict get $fit is_a] 0.6e-3 0.01
    near current [ekv_current 0.75 $fit] [ekv_current 0.75 {is_a 0.6e-3 vt_v 0.6 nut_v 0.04}] 0.01
}
case ekv_leaky {
    set wave [read_waveform $cases/ekv_leaky.txt]
    set fit [ekv_fit [waveform_column $wave gate] [waveform_column $wave current] 1e-6 10e-6 10e-3 20e-3]
    near vt [dict get $fit vt_v] 0.6 0.002
}
case ekv_falling {
    set wave [read_waveform $cases/ekv_curve.txt]
    fails "not rising" {ekv_fit [lreverse [waveform_column $wave gate]] [lreverse [waveform_column $wave current]] 1e-6 10e-6 10e-3 20e-3}
}
case ekv_out_of_range {
    set wave [read_waveform $cases/ekv_curve.txt]
    fails "outside the curve" {ekv_fit [waveform_column $wave gate] [waveform_column $wave current] 1e-6 10e-6 10e-3 1}
}
case lambda_known {
    near lambda [lambda_fit 2.1 [expr {20e-3 * (1 + 0.02 * 2.1)}] 2.4 [expr {20e-3 * (1 + 0.02 * 2.4)}]] 0.02 0.001
}
case lambda_swapped {
    fails "rising order" {lambda_fit 2.4 20.96e-3 2.1 20.84e-3}
    fails "falls" {lambda_fit 2.1 20.96e-3 2.4 20.84e-3}
}
case gate_known {
    set step_low [expr {1.0 / (1 + exp(-(0.48 - 0.6) / 0.08))}]
    set step_high [expr {1.0 / (1 + exp(-(1.03 - 0.6) / 0.08))}]
    lassign [gate_fit 0.48 [expr {3.2e-12 + 3.4e-12 * $step_low}] 1.03 [expr {3.2e-12 + 3.4e-12 * $step_high}] 0.6 0.08] off on
    near off $off 3.2e-12 0.001
    near on $on 6.6e-12 0.001
}
case gate_same_side {
    fails "same side" {gate_fit 1.0 6e-12 1.1 6.1e-12 0.6 0.08}
}

case output_known {
    near cout [output_capacitance 15.5e-12 12.5e-12] 3e-12 0.001
}
case output_below_miller {
    fails "below its Miller part" {output_capacitance 12.5e-12 15.5e-12}
    fails "below its Miller part" {output_capacitance -3e-12 0}
}

# stage 2's range: both sweep directions give the same ends
case range_both_orders {
    foreach name {stage2_rising stage2_falling} {
        set wave [read_waveform $cases/$name.txt]
        lassign [current_range [waveform_column $wave fb_volts] [waveform_column $wave v2_current] $name] low high
        near "$name low" $low -11e-6 0.001
        near "$name high" $high 30e-6 0.001
    }
}
case range_short {
    set wave [read_waveform $cases/stage2_short.txt]
    fails "does not reach" {current_range [waveform_column $wave fb_volts] [waveform_column $wave v2_current] short}
}

# booster a's quadratic term
case booster_known {
    set wave [read_waveform $cases/booster_step.txt]
    set fit [booster_fit [waveform_column $wave time] [waveform_column $wave booster] 100e-9 0.3 400e-6 12e-12]
    near ka [dict get $fit ka] 7e-3 0.05
}
case booster_dead {
    fails "no extra current" {booster_fit {0 1e-7 2e-7 3e-7} {1e-6 1e-6 0.9e-6 0.8e-6} 1e-7 0.3 400e-6 12e-12}
}

# records
case window_known {
    near mean [window_mean {0 1 2 3 4} {0 1 2 3 4} 1 3] 2.0 1e-9
}
case record_garbled {
    fails "not a number" {read_waveform $cases/ac_text.txt}
}
case record_no_imaginary {
    fails "no column" {ac_value [read_waveform $cases/ac_no_im.txt] drive 300e3}
}
case record_empty {
    fails "no data" {read_waveform $cases/ac_empty.txt}
}
case record_missing {
    fails "no such file" {read_waveform $cases/absent.txt}
}
case record_outside {
    fails "outside the sweep" {ac_value [read_waveform $cases/ac_highpass.txt] drive 1e9}
}
case derive_missing_value {
    fails "no value" {derive_parameters $cases 3.3 {}}
}

# fast paths: synthetic records from the model's own laws
proc bounded {x gain threshold max} {
    expr {$max * tanh($gain * max(0.0, $x - $threshold) / $max)}
}

# the pull-down on ramps of 2, 4 and 30 mV/ns from 100 ns, seen through a high-pass of tau
proc pulldown_record {gain threshold max tau {rest 1e-6}} {
    set times {}
    set waves {{} {} {}}
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {$index * 0.1e-9}]
        lappend times $time
        set column 0
        foreach slope {2e6 4e6 30e6} end {140e-9 140e-9 110e-9} {
            set t [expr {min(max(0.0, $time - 100e-9), $end - 100e-9)}]
            set drop [expr {$slope * $tau * (1 - exp(-$t / $tau)) * exp(-max(0.0, $time - $end) / $tau)}]
            lset waves $column end+1 [expr {$rest + [bounded $drop $gain $threshold $max]}]
            incr column
        }
    }
    list $times {*}$waves
}

case pulldown_known {
    lassign [pulldown_record 0.01 0.06 500e-6 200e-9] times slow mid fast
    lassign [pulldown_fit $times $slow $mid $fast] gain threshold max tau
    near tau $tau 200e-9 0.1
    near threshold $threshold 0.06 0.1
    near max $max 510e-6 0.02
    near gain $gain 0.01 0.15
}
case pulldown_holding_node {
    lassign [pulldown_record 0.01 0.06 500e-6 1e-3] times slow mid fast
    lassign [pulldown_fit $times $slow $mid $fast] gain threshold max tau
    near tau $tau 10e-6 1e-9
    near threshold $threshold 0.06 0.1
}
case pulldown_swapped {
    lassign [pulldown_record 0.01 0.06 500e-6 200e-9] times slow mid fast
    fails "no later" {pulldown_fit $times $mid $slow $fast}
}
case pulldown_dead {
    lassign [pulldown_record 0.01 0.06 500e-6 200e-9 0] times slow mid fast
    set zero [lmap value $fast {expr {0.0}}]
    fails "does not answer" {pulldown_fit $times $zero $zero $zero}
}

# the release on steps of 80, 120 and 200 mV at 100 ns, its gate 0.9 of the step, settling with tau_h
proc release_record {gain threshold max tau_h} {
    set times {}
    set waves {{} {} {} {} {}}
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {$index * 0.1e-9}]
        lappend times $time
        set decay [expr {$time > 100e-9 ? exp(-($time - 100e-9) / $tau_h) : 0.0}]
        set step [bounded [expr {0.9 * 0.08 * $decay}] $gain $threshold $max]
        set more [bounded [expr {0.9 * 0.12 * $decay}] $gain $threshold $max]
        set large [bounded [expr {0.9 * 0.2 * $decay}] $gain $threshold $max]
        lset waves 0 end+1 [expr {1e-7 + $step}]
        lset waves 1 end+1 [expr {1e-7 + $more}]
        lset waves 2 end+1 [expr {1e-7 + $large}]
        lset waves 3 end+1 [expr {0.5 * $step}]
        lset waves 4 end+1 [expr {0.6 + 0.9 * 0.08 * $decay}]
    }
    list $times {*}$waves
}

case release_known {
    lassign [release_record 3e-3 0.03 300e-6 2e-6] times step more large vff level
    lassign [release_fit $times $step $more $large $vff $level] gain threshold max tau_h ratio
    near tau_h $tau_h 2e-6 0.02
    near threshold $threshold 0.03 0.1
    near gain $gain 3e-3 0.15
    near ratio $ratio 0.5 0.01
}
case release_swapped {
    lassign [release_record 3e-3 0.03 300e-6 2e-6] times step more large vff level
    fails "does not rise" {release_fit $times $more $step $large $vff $level}
}
case release_flat_level {
    lassign [release_record 3e-3 0.03 300e-6 2e-6] times step more large vff level
    set flat [lmap value $level {expr {0.6}}]
    fails "does not decay" {release_fit $times $step $more $large $vff $flat}
}
case bounded_known {
    set max 1e-4
    lassign [bounded_fit 0.05 [bounded 0.05 2e-3 0.02 $max] 0.07 [bounded 0.07 2e-3 0.02 $max] \
        [bounded 1.0 2e-3 0.02 $max] "path"] gain threshold fitted
    near gain $gain 2e-3 0.1
    near threshold $threshold 0.02 0.1
    near max $fitted 1.02e-4 0.01
}
case bounded_both_orders {
    fails "does not rise" {bounded_fit 0.1 2e-5 0.05 1e-5 1e-4 "path"}
    fails "does not rise" {bounded_fit 0.05 2e-5 0.1 1e-5 1e-4 "path"}
}
