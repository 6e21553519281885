source [file join [file dirname [file normalize [info script]]] measure.tcl]

set pi [expr {acos(-1)}]

# complex numbers as {re im}

proc complex_divide {numerator denominator} {
    lassign $numerator a b
    lassign $denominator c d
    set scale [expr {$c * $c + $d * $d}]
    if {$scale == 0} {
        error "division by a complex zero"
    }
    list [expr {($a * $c + $b * $d) / $scale}] [expr {($b * $c - $a * $d) / $scale}]
}

proc complex_scale {value factor} {
    lassign $value a b
    list [expr {$a * $factor}] [expr {$b * $factor}]
}

# a column pair NAME_re NAME_im of an ac record at one frequency, interpolated on log f
proc ac_value {wave name frequency} {
    set path [dict get $wave path]
    set frequencies [waveform_column $wave frequency]
    set reals [waveform_column $wave ${name}_re]
    set imaginaries [waveform_column $wave ${name}_im]
    require_points $path $frequencies 2
    require_increasing $path frequency $frequencies 1
    if {$frequency < [lindex $frequencies 0] || $frequency > [lindex $frequencies end]} {
        error "$path: $frequency Hz lies outside the sweep ([lindex $frequencies 0] to [lindex $frequencies end] Hz)"
    }
    set index [lsearch -sorted -real -bisect $frequencies $frequency]
    if {$index == [llength $frequencies] - 1} {
        incr index -1
    }
    set f0 [lindex $frequencies $index]
    set f1 [lindex $frequencies $index+1]
    set fraction [expr {log($frequency / $f0) / log($f1 / $f0)}]
    list [between [lindex $reals $index] [lindex $reals $index+1] $fraction] \
        [between [lindex $imaginaries $index] [lindex $imaginaries $index+1] $fraction]
}

# G jwt / (1 + jwt): 1/H = 1/G - j/(w t G), so one point gives the gain and the time constant
proc high_pass_fit {value frequency what} {
    set omega [expr {2 * $::pi * $frequency}]
    lassign [complex_divide {1 0} $value] real imaginary
    if {$real <= 0 || $imaginary >= 0} {
        error "$what: [format {%.4g%+.4gj} {*}$value] at $frequency Hz is not a high-pass of positive gain"
    }
    set gain [expr {1.0 / $real}]
    list $gain [expr {-1.0 / ($omega * $gain * $imaginary)}]
}

# stage 1 and 2 from the ac runs with the booster gates held
#   fb_v2: current into V2 per volt on FB; fb_out: current into VOUT per volt on FB
#   ga_fb, ga_out: GA per volt on FB and on VOUT with the gates free
proc stage_fit {fb_v2_low fb_v2_mid fb_out_mid ga_fb ga_out frequency_low frequency cm} {
    set omega [expr {2 * $::pi * $frequency}]
    lassign $fb_v2_low gm12 phase_part
    if {$gm12 <= 0} {
        error "FB to V2 transconductance is [format %.4g $gm12] S, so the stage is inverted or dead"
    }
    if {abs($phase_part) > 0.1 * $gm12} {
        error "FB to V2 has [format %.1f [expr {atan2($phase_part, $gm12) * 180 / $::pi}]] degrees at $frequency_low Hz, so its first pole lies below the sweep"
    }
    lassign [complex_divide [list $gm12 0] $fb_v2_mid] one tau_part
    set tau1 [expr {$tau_part / $omega}]
    if {$tau1 <= 0} {
        error "FB to V2 does not fall with frequency"
    }

    # gm1 from the two views of v1 through drive a, which cancel its gain
    lassign [complex_divide $ga_fb $ga_out] ratio_re ratio_im
    set gm1 [expr {-$omega * $cm * $ratio_im}]
    if {$gm1 <= 0} {
        error "GA moves against FB and VOUT in a way that gives gm1 = [format %.4g $gm1] S"
    }
    set coupling [lindex $fb_out_mid 0]
    if {$coupling <= 0} {
        error "FB moves VOUT's current the wrong way ([format %.4g $coupling] S)"
    }
    set c1 [expr {$cm * ($gm1 / $coupling - 1)}]
    if {$c1 < -0.05 * $cm} {
        error "C1 comes out at [format %.4g $c1] F, below zero"
    }
    set c1 [expr {max($c1, 0.0)}]
    set r1 [expr {$tau1 / ($c1 + $cm)}]
    set gm2 [expr {$gm12 / ($gm1 * $r1)}]
    dict create gm12_s $gm12 tau1_s $tau1 gm1_s $gm1 c1_f $c1 r1_ohm $r1 gm2_s $gm2
}

# a drive's gain and time constant from its gate per volt on VOUT, which moves v1 through Cm
proc drive_fit {gate_out frequency stage cm sign what} {
    set omega [expr {2 * $::pi * $frequency}]
    set r1 [dict get $stage r1_ohm]
    set tau1 [dict get $stage tau1_s]
    set v1_out [complex_divide [list 0 [expr {$omega * $cm * $r1}]] [list 1 [expr {$omega * $tau1}]]]
    high_pass_fit [complex_scale [complex_divide $gate_out $v1_out] $sign] $frequency $what
}

# EKV current, is * ln(1 + exp((v - vt) / 2nut))^2, from a rising curve:
# nut from two weak-inversion currents, vt and is from the square root of two strong ones
proc ekv_fit {volts currents weak_low weak_high strong_low strong_high} {
    require_points "curve" $volts 4

    # leakage below a hundredth of the lowest current used is noise, and may fall
    set floor [expr {$weak_low / 100}]
    set first 0
    while {$first < [llength $currents] && [lindex $currents $first] < $floor} {
        incr first
    }
    set volts [lrange $volts $first end]
    set currents [lrange $currents $first end]
    require_points "curve above [format %.3g $floor] A" $volts 4
    set previous ""
    foreach current $currents {
        if {$previous ne "" && $current < $previous} {
            error "the current falls at [format %.4g $current] A, so the curve is not rising"
        }
        set previous $current
    }
    foreach level [list $weak_low $weak_high $strong_low $strong_high] {
        if {$level <= [lindex $currents 0] || $level >= [lindex $currents end]} {
            error "[format %.4g $level] A lies outside the curve ([format %.4g [lindex $currents 0]] to [format %.4g [lindex $currents end]] A)"
        }
        set at($level) [crossing_at $currents $volts $level]
    }
    # asymptotes first, then the exact form, which bends near the ends of each pair
    set nut [expr {($at($weak_high) - $at($weak_low)) / log($weak_high / $weak_low)}]
    if {$nut <= 0} {
        error "the weak-inversion slope is not positive"
    }
    set slope [expr {(sqrt($strong_high) - sqrt($strong_low)) / ($at($strong_high) - $at($strong_low))}]
    set is [expr {pow(2 * $nut * $slope, 2)}]
    for {set pass 0} {$pass < 20} {incr pass} {
        set nut [expr {($at($weak_high) - $at($weak_low)) / ([ekv_argument $weak_high $is] - [ekv_argument $weak_low $is])}]
        set span [expr {($at($strong_high) - $at($strong_low)) / $nut}]
        set low [expr {$is / 100}]
        set high [expr {$is * 100}]
        for {set step 0} {$step < 100} {incr step} {
            set is [expr {sqrt($low * $high)}]
            if {[ekv_argument $strong_high $is] - [ekv_argument $strong_low $is] > $span} {
                set low $is
            } else {
                set high $is
            }
        }
    }
    set vt [expr {$at($strong_high) - $nut * [ekv_argument $strong_high $is]}]
    dict create is_a $is vt_v $vt nut_v $nut
}

# where a rising list first reaches a level, interpolated in the other list
proc crossing_at {rising others level} {
    for {set index 1} {$index < [llength $rising]} {incr index} {
        set low [lindex $rising $index-1]
        set high [lindex $rising $index]
        if {$low <= $level && $high >= $level && $high > $low} {
            return [between [lindex $others $index-1] [lindex $others $index] [expr {($level - $low) / ($high - $low)}]]
        }
    }
    error "the curve never reaches [format %.4g $level]"
}

# (v - vt) / nut at a current
proc ekv_argument {current is} {
    set root [expr {sqrt($current / $is)}]
    expr {2 * ($root > 30 ? $root : log(exp($root) - 1))}
}

proc ekv_current {volts fit} {
    set x [expr {($volts - [dict get $fit vt_v]) / (2 * [dict get $fit nut_v])}]
    set f [expr {max($x, 0) + log(1 + exp(-abs($x)))}]
    expr {[dict get $fit is_a] * $f * $f}
}

# channel-length modulation from two drain voltages at one gate voltage
proc lambda_fit {drain_low current_low drain_high current_high} {
    if {$drain_high <= $drain_low} {
        error "the drain voltages are not in rising order"
    }
    set lambda [expr {($current_high - $current_low) / ($current_low * $drain_high - $current_high * $drain_low)}]
    if {$lambda < 0} {
        error "the current falls as the drain voltage rises (lambda [format %.4g $lambda] 1/V)"
    }
    return $lambda
}

# the ends of a swept current, which must be flat
proc current_range {inputs currents what} {
    require_points $what $currents 10
    set span [expr {[tcl::mathfunc::max {*}$currents] - [tcl::mathfunc::min {*}$currents]}]
    if {$span <= 0} {
        error "$what does not move over the sweep"
    }
    foreach first {0 end-1} second {1 end} {
        set step [expr {abs([lindex $currents $second] - [lindex $currents $first])}]
        if {$step > 1e-3 * $span} {
            error "$what still moves at the end of the sweep, so the sweep does not reach its limit"
        }
    }
    set start [lindex $currents 0]
    set finish [lindex $currents end]
    list [expr {min($start, $finish)}] [expr {max($start, $finish)}]
}

# pass gate capacitance off and on, from two bias points across the smooth step at vt
proc gate_fit {vsg_low c_low vsg_high c_high vt width} {
    set step_low [expr {1.0 / (1 + exp(-($vsg_low - $vt) / $width))}]
    set step_high [expr {1.0 / (1 + exp(-($vsg_high - $vt) / $width))}]
    if {abs($step_high - $step_low) < 0.05} {
        error "the two gate bias points lie on the same side of the threshold"
    }
    set on [expr {($c_high * (1 - $step_low) - $c_low * (1 - $step_high)) / ($step_high - $step_low)}]
    set off [expr {($c_low - $on * $step_low) / (1 - $step_low)}]
    if {$off <= 0 || $on <= 0} {
        error "the gate capacitance comes out negative ([format %.4g $off], [format %.4g $on] F)"
    }
    list $off $on
}

# VOUT's own capacitance in the output block: what a VOUT swing draws with V2 held, less the
# part that flows through CP into V2
proc output_capacitance {total miller} {
    if {$total <= 0 || $miller < 0 || $total <= $miller} {
        error "VOUT's capacitance comes out at or below its Miller part ([format %.4g $total] against [format %.4g $miller] F)"
    }
    expr {$total - $miller}
}

# booster a's quadratic term from a gate step with V2 and VOUT held: the source rises by the
# charge passed over Cs, and the rest of the step is the gate-source swing at the peak
proc booster_fit {times currents step_time step gmt cs} {
    require_points "booster record" $times 3
    set base [value_at $times $currents $step_time]
    set peak -1e300
    set charge 0.0
    set peak_charge 0.0
    set peak_time $step_time
    for {set index 1} {$index < [llength $times]} {incr index} {
        set time [lindex $times $index]
        if {$time <= $step_time} continue
        set previous [expr {max([lindex $times $index-1], $step_time)}]
        set extra [expr {[lindex $currents $index] - $base}]
        set last [expr {[value_at $times $currents $previous] - $base}]
        set charge [expr {$charge + ($time - $previous) * ($extra + $last) / 2}]
        if {$extra > $peak} {
            set peak $extra
            set peak_charge $charge
            set peak_time $time
        }
    }
    if {$peak <= 0} {
        error "booster A carries no extra current after its gate step"
    }
    set swing [expr {$step - $peak_charge / $cs}]
    if {$swing <= 0} {
        error "the source has risen past the gate step at the peak, so the swing is not positive"
    }
    dict create peak_a $peak swing_v $swing time_s $peak_time ka [expr {($peak - $gmt * $swing) / ($swing * $swing)}]
}

# mean of a record over a window
proc window_mean {times values start end} {
    lassign [window_record $times $values $start $end] window_times window_values
    expr {[trapezoid_area $window_times $window_values] / ($end - $start)}
}

# model parameters from the block runs in a folder and the values their logs printed
set frequency_low 1e-3
set frequency_mid 10e3
set frequency_high 1e6
set frequency_drive 300e3
set frequency_buffer 3e6

# sa sits near 0.15 V above ground and sb near 0.15 V below vin, set by their boosters' replicas
set source_rest 0.15

proc derive_parameters {folder vdd values} {
    global frequency_low frequency_mid frequency_high frequency_drive frequency_buffer source_rest
    foreach name {vout_q v2_q vff_q fb_q ga_q i2_rest ivff_rest i2_a_off i2_b_off ivff_b_off divider_current divider_tap v2_full core_vout_current} {
        if {![dict exists $values $name]} {
            error "no value $name was printed"
        }
        set $name [dict get $values $name]
    }
    foreach name {ac_fb ac_ga ac_gb ac_v2 ac_cm ac_gate_rest ac_miller_rest ac_gate_full ac_miller_full ac_fb_free ac_out_free stage2 pass drain feedforward steps paths} {
        set $name [read_waveform [file join $folder $name.txt]]
    }
    set omega_mid [expr {2 * $::pi * $frequency_mid}]

    # cm, and stages 1 and 2
    set cm [expr {[lindex [ac_value $ac_cm cm $frequency_mid] 1] / $omega_mid}]
    set ct [expr {[lindex [ac_value $ac_cm ct $frequency_mid] 1] / $omega_mid}]
    if {$cm <= 0 || $ct <= 0} {
        error "the drawn cm or ct pair shows no capacitance"
    }
    set stage [stage_fit [ac_value $ac_fb fbv2 $frequency_low] [ac_value $ac_fb fbv2 $frequency_mid] \
        [ac_value $ac_fb fbout $frequency_mid] [ac_value $ac_fb_free gafb $frequency_mid] \
        [ac_value $ac_out_free gaout $frequency_mid] $frequency_low $frequency_mid $cm]
    set fb [waveform_column $stage2 fb_volts]
    lassign [current_range $fb [waveform_column $stage2 v2_current] "stage 2's current into V2"] i2_low i2_high
    lassign [current_range $fb [waveform_column $stage2 vff_current] "stage 2's current into VFF"] ivff_low ivff_high
    lassign [ac_value $ac_v2 v2core $frequency_low] conductance
    if {$conductance <= 0} {
        error "V2 shows a negative output conductance"
    }
    set c2_core [expr {[lindex [ac_value $ac_v2 v2core $frequency_mid] 1] / $omega_mid}]

    # stage 1's slew current, from the plateaus of VOUT's current after FB steps, each taken
    # from its level before the step, since the core's standing current on VOUT flows in both
    set times [waveform_column $steps time]
    set down [expr {[window_mean $times [waveform_column $steps down] 200e-9 300e-9] -
        [window_mean $times [waveform_column $steps down] 50e-9 100e-9]}]
    set up [expr {[window_mean $times [waveform_column $steps up] 200e-9 300e-9] -
        [window_mean $times [waveform_column $steps up] 50e-9 100e-9]}]
    if {$down >= 0 || $up <= 0} {
        error "FB steps move VOUT's current the wrong way ([format %.4g $down], [format %.4g $up] A)"
    }
    set i1_max [expr {(abs($down) + $up) / 2 * ([dict get $stage c1_f] + $cm) / $cm}]

    # booster a: standing current, tcfc buffer, quadratic term
    set isa [expr {$i2_a_off - $i2_rest}]
    if {$isa <= 0} {
        error "turning booster A off does not raise V2's current"
    }
    lassign [buffer_fit [ac_value $ac_ga gav2 $frequency_low] [ac_value $ac_ga gav2 $frequency_buffer] \
        $frequency_buffer "booster A"] gmt gsa cs
    lassign [sink_fit $isa $gsa $source_rest] sink_a_max sink_a_knee
    set booster [booster_fit $times [waveform_column $steps booster] 100e-9 0.3 $gmt $ct]

    # boosters b and c
    set isb [expr {$i2_rest - $i2_b_off + $ivff_rest - $ivff_b_off}]
    if {$isb <= 0} {
        error "turning boosters B and C off does not lower their currents"
    }
    lassign [buffer_fit [ac_value $ac_gb gbboost $frequency_low] [ac_value $ac_gb gbboost $frequency_buffer] \
        $frequency_buffer "boosters B and C"] gmb gsb cb
    lassign [sink_fit $isb $gsb $source_rest] source_b_max source_b_knee

    # drives
    lassign [drive_fit [ac_value $ac_out_free gaout $frequency_drive] $frequency_drive $stage $cm -1 "drive A"] gda tau_da
    lassign [drive_fit [ac_value $ac_out_free gbout $frequency_drive] $frequency_drive $stage $cm -1 "drive B"] gdb tau_db

    # the drives' coupling loads v1 at low frequency and follows it at high frequency
    set high [stage_fit [ac_value $ac_fb fbv2 $frequency_low] [ac_value $ac_fb fbv2 $frequency_high] \
        [ac_value $ac_fb fbout $frequency_high] [ac_value $ac_fb_free gafb $frequency_high] \
        [ac_value $ac_out_free gaout $frequency_high] $frequency_low $frequency_high $cm]
    lassign [coupling_split [dict get $stage c1_f] [dict get $high c1_f] $frequency_high $tau_da] c1 c_drive
    set drive [waveform_column $steps drive]
    set rise [expr {[tcl::mathfunc::max {*}$drive] - $ga_q}]
    set peak_time [lindex $times [lsearch -exact $drive [tcl::mathfunc::max {*}$drive]]]
    set v1_drop [expr {0.3 * $cm / ($c1 + $cm) * exp(-max(0, $peak_time - 105e-9) / $tau_da)}]
    set ga_max [drive_limit $rise [expr {$gda * $v1_drop}]]

    # pass device
    set gates [lreverse [waveform_column $pass gate]]
    set currents [lreverse [waveform_column $pass current]]
    set fit [ekv_fit $gates $currents 1e-6 10e-6 10e-3 20e-3]
    set drains [waveform_column $drain drain]
    set drain_currents [waveform_column $drain current]
    set lambda [lambda_fit [lindex $drains end] [lindex $drain_currents end] [lindex $drains 40] [lindex $drain_currents 40]]
    set vsd [expr {$vdd - $vout_q}]
    set pass_is [expr {[dict get $fit is_a] / (1 + $lambda * $vsd)}]

    # pass gate and cp at no load and at full load, with the core's own v2 capacitance
    foreach point {rest full} {
        set gate [expr {[lindex [ac_value [set ac_gate_$point] gate $frequency_mid] 1] / $omega_mid}]
        set miller($point) [expr {[lindex [ac_value [set ac_miller_$point] miller $frequency_mid] 1] / $omega_mid}]
        set to_vin($point) [expr {$gate - $miller($point) + $c2_core}]
        set own($point) [output_capacitance \
            [expr {[lindex [ac_value [set ac_miller_$point] vout $frequency_mid] 1] / $omega_mid}] $miller($point)]
    }
    lassign [gate_fit [expr {$vdd - $v2_q}] $to_vin(rest) [expr {$vdd - $v2_full}] $to_vin(full) \
        [dict get $fit vt_v] [expr {2 * [dict get $fit nut_v]}]] c2_off c2_on
    set cp [expr {($miller(rest) + $miller(full)) / 2}]
    set cout [expr {($own(rest) + $own(full)) / 2}]

    # feed-forward diode and mirror
    set ff_gates [waveform_column $feedforward gate]
    set diode [waveform_column $feedforward diode]
    set ff_fit [ekv_fit $ff_gates $diode 0.1e-6 1e-6 50e-6 100e-6]
    set ff_ratio [expr {[crossing_at $diode [waveform_column $feedforward mirror] $ivff_rest] / $ivff_rest}]

    # v2 pull-down and release pull-up, from their block runs
    set path_times [waveform_column $paths time]
    lassign [pulldown_fit $path_times [waveform_column $paths down_slow] [waveform_column $paths down_mid] \
        [waveform_column $paths down_fast]] pd_gain pd_th pd_max tau_u
    lassign [release_fit $path_times [waveform_column $paths up_step] [waveform_column $paths up_more] \
        [waveform_column $paths up_large] [waveform_column $paths up_vff] [waveform_column $paths level]] \
        pu_gain pu_th pu_max tau_h pu_vff
    set i_core [expr {max(0.0, $core_vout_current)}]

    set model [dict create \
        beta_high [expr {$divider_tap / $vout_q}] beta_low [expr {$divider_tap / $vout_q * 6 / 5}] \
        r_divider [expr {$vout_q / $divider_current}] \
        gm1 [dict get $stage gm1_s] r1 [dict get $stage r1_ohm] c1 $c1 c_drive $c_drive cm $cm i1_max $i1_max \
        gm2 [dict get $stage gm2_s] i2_low $i2_low i2_high $i2_high ivff_low $ivff_low ivff_high $ivff_high \
        r2 [expr {1.0 / $conductance}] vsg2_rest [expr {$vdd - $v2_q}] \
        c2_off $c2_off c2_on $c2_on cp $cp cout $cout \
        pass_is $pass_is pass_vt [dict get $fit vt_v] pass_nut [dict get $fit nut_v] pass_lambda $lambda \
        fd_is [dict get $ff_fit is_a] fd_vt [dict get $ff_fit vt_v] fd_nut [dict get $ff_fit nut_v] ff_ratio $ff_ratio \
        isa $isa sink_a_max $sink_a_max sink_a_knee $sink_a_knee source_b_max $source_b_max source_b_knee $source_b_knee vsa_rest $source_rest vsb_rest $source_rest gmt $gmt ka [dict get $booster ka] ct $ct gda $gda tau_da $tau_da ga_max $ga_max \
        isb $isb gmb $gmb cb $cb gdb $gdb tau_db $tau_db \
        pd_gain $pd_gain pd_th $pd_th pd_max $pd_max tau_u $tau_u \
        pu_gain $pu_gain pu_th $pu_th pu_max $pu_max tau_h $tau_h pu_vff $pu_vff i_core $i_core]
    set figures [dict create \
        gm1_us [expr {[dict get $stage gm1_s] * 1e6}] r1_mohm [expr {[dict get $stage r1_ohm] / 1e6}] \
        c1_pf [expr {$c1 * 1e12}] c_drive_pf [expr {$c_drive * 1e12}] cm_pf [expr {$cm * 1e12}] i1_max_ua [expr {$i1_max * 1e6}] \
        gm2_us [expr {[dict get $stage gm2_s] * 1e6}] r2_mohm [expr {1e-6 / $conductance}] \
        i2_low_ua [expr {$i2_low * 1e6}] i2_high_ua [expr {$i2_high * 1e6}] \
        c2_off_pf [expr {$c2_off * 1e12}] c2_on_pf [expr {$c2_on * 1e12}] cp_pf [expr {$cp * 1e12}] cout_pf [expr {$cout * 1e12}] \
        gmt_us [expr {$gmt * 1e6}] ct_pf [expr {$ct * 1e12}] sa_node_pf [expr {$cs * 1e12}] isa_ua [expr {$isa * 1e6}] gsa_us [expr {$gsa * 1e6}] \
        ka_ma_per_v2 [expr {[dict get $booster ka] * 1e3}] gda [expr {$gda}] tau_da_us [expr {$tau_da * 1e6}] \
        ga_max_v $ga_max isb_ua [expr {$isb * 1e6}] gmb_us [expr {$gmb * 1e6}] cb_pf [expr {$cb * 1e12}] gdb $gdb \
        pass_vt_v [dict get $fit vt_v] pass_nut_mv [expr {[dict get $fit nut_v] * 1e3}] \
        pass_is_ma [expr {$pass_is * 1e3}] pass_lambda_per_v $lambda \
        gm_pass_rest_ms [expr {1e3 * ([ekv_current [expr {$vdd - $v2_q + 1e-3}] $fit] - [ekv_current [expr {$vdd - $v2_q - 1e-3}] $fit]) / 2e-3}] \
        ff_ratio $ff_ratio \
        pd_th_mv [expr {$pd_th * 1e3}] pd_max_ua [expr {$pd_max * 1e6}] tau_u_ns [expr {$tau_u * 1e9}] \
        pu_th_mv [expr {$pu_th * 1e3}] pu_max_ua [expr {$pu_max * 1e6}] \
        tau_h_us [expr {$tau_h * 1e6}] i_core_ua [expr {$i_core * 1e6}]]
    dict create model $model figures $figures
}

# the input that a bounded path max * tanh(y / max) needs to carry the current i
proc bounded_input {max current} {
    expr {$max * 0.5 * log(($max + $current) / ($max - $current))}
}

# a bounded path i = max * tanh(gain * (x - threshold) / max): two points below its limit give
# gain and threshold, a saturated one the limit, with 2 % to spare
proc bounded_fit {x1 i1 x2 i2 saturated what} {
    if {$i1 <= 0 || $i2 <= $i1 || $x2 <= $x1} {
        error "$what: its current does not rise with its input ([format %.4g $i1] and [format %.4g $i2] A)"
    }
    set max [expr {1.02 * max($saturated, $i2)}]
    set y1 [bounded_input $max $i1]
    set y2 [bounded_input $max $i2]
    set gain [expr {($y2 - $y1) / ($x2 - $x1)}]
    list $gain [expr {max(0.0, $x1 - $y1 / $gain)}] $max
}

# first time after start that a current passes a level
proc first_above {times currents start level what} {
    foreach time $times current $currents {
        if {$time > $start && $current >= $level} {
            return $time
        }
    }
    error "$what never reaches [format %.4g $level] A"
}

# pull-down: v2 current over its rest while vout falls at 2 and 4 mV/ns from 100 ns and
# 30 mV/ns for 10 ns. It acts on vout's drop seen through a high-pass of time constant tau:
# the drop reaches the threshold at each ramp's onset, which gives tau and the threshold; the
# 4 mV/ns ramp's rise to 63 % of its peak gives the gain, the fast ramp's peak the limit
proc pulldown_fit {times slow mid fast} {
    set rest [window_mean $times $mid 50e-9 100e-9]
    set slow [lmap current $slow {expr {$current - $rest}}]
    set mid [lmap current $mid {expr {$current - $rest}}]
    set fast [lmap current $fast {expr {$current - $rest}}]
    set peak [tcl::mathfunc::max {*}$fast]
    if {$peak <= 0} {
        error "the pull-down does not answer a fast fall of VOUT"
    }
    set slow_onset [expr {[first_above $times $slow 100e-9 [expr {0.02 * $peak}] "the pull-down on 2 mV/ns"] - 100e-9}]
    set mid_onset [expr {[first_above $times $mid 100e-9 [expr {0.02 * $peak}] "the pull-down on 4 mV/ns"] - 100e-9}]
    if {$mid_onset >= $slow_onset} {
        error "the pull-down answers a slow fall of VOUT no later than a fast one"
    }
    # 2e6 tau (1 - exp(-ts / tau)) = 4e6 tau (1 - exp(-tm / tau)) has a root only when the slow
    # onset comes later than twice the fast one; otherwise the node holds its level over the
    # ramps, and tau is taken as 10 us
    set tau 10e-6
    if {$slow_onset > 2 * $mid_onset} {
        set low 1e-10
        set high 10e-6
        for {set step 0} {$step < 200} {incr step} {
            set tau [expr {sqrt($low * $high)}]
            if {(1 - exp(-$slow_onset / $tau)) > 2 * (1 - exp(-$mid_onset / $tau))} {
                set high $tau
            } else {
                set low $tau
            }
        }
    }
    set threshold [expr {(2e6 * $tau * (1 - exp(-$slow_onset / $tau)) + 4e6 * $tau * (1 - exp(-$mid_onset / $tau))) / 2}]
    set mid_peak [tcl::mathfunc::max {*}$mid]
    set t63 [expr {[first_above $times $mid 100e-9 [expr {0.63 * $mid_peak}] "the pull-down on 4 mV/ns"] - 100e-9}]
    set drop [expr {4e6 * $tau * (1 - exp(-$t63 / $tau)) - $threshold}]
    if {$drop <= 0} {
        error "the pull-down rises before VOUT passes its threshold"
    }
    set max [expr {1.02 * max($peak, $mid_peak)}]
    set gain [expr {[bounded_input $max [expr {0.63 * $mid_peak}]] / $drop}]
    list $gain $threshold $max $tau
}

# release: v2 and vff currents over their rest while vout stands 80, 120 and 200 mV up from
# 100 ns; level is the detector's gate after the 80 mV step, which settles back with tau_h
proc release_fit {times step more large vff level} {
    set rest [window_mean $times $level 50e-9 100e-9]
    set level [lmap value $level {expr {$value - $rest}}]
    set high [window_mean $times $level 130e-9 140e-9]
    set low [window_mean $times $level 370e-9 380e-9]
    if {$high <= 0 || $low <= 0 || $low >= $high} {
        error "the release's level node does not decay after the step ([format %.4g $high] and [format %.4g $low] V)"
    }
    set tau_h [expr {240e-9 / log($high / $low)}]
    set held [window_mean $times $level 140e-9 160e-9]
    set levels {}
    foreach wave [list $step $more $large $vff] {
        lappend levels [expr {[window_mean $times $wave 140e-9 160e-9] - [window_mean $times $wave 50e-9 100e-9]}]
    }
    lassign $levels step_level more_level large_level vff_level
    lassign [bounded_fit $held $step_level [expr {$held * 1.5}] $more_level $large_level "the release"] gain threshold max
    list $gain $threshold $max $tau_h [expr {$vff_level / $step_level}]
}

# largest gate rise of a drive: the linear estimate is what its gain alone would give
proc drive_limit {rise linear} {
    if {$rise <= 0 || $linear <= 0} {
        error "the drive's gate does not rise on a VOUT drop"
    }
    if {$rise >= 0.98 * $linear} {
        return 10.0
    }
    set low $rise
    set high [expr {$rise * 1e3}]
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {$middle * tanh($linear / $middle) > $rise} {
            set high $middle
        } else {
            set low $middle
        }
    }
    expr {($low + $high) / 2}
}

# a common-gate buffer into a node with conductance g and capacitance c to ground:
# 1/y = 1/gm + 1/(g + jwc), from its value at dc and at one frequency
proc buffer_fit {value_dc value frequency what} {
    set omega [expr {2 * $::pi * $frequency}]
    set y_dc [lindex $value_dc 0]
    if {$y_dc <= 0} {
        error "$what: no positive transconductance at dc"
    }
    lassign [complex_divide {1 0} $value] inverse_re inverse_im
    if {$inverse_im >= 0} {
        error "$what: [format {%.4g%+.4gj} {*}$value] at $frequency Hz does not rise with frequency"
    }
    # a = 1/gm lies below both 1/y_dc and Re(1/y)
    set low 0.0
    set high [expr {min(1.0 / $y_dc, $inverse_re) * (1 - 1e-9)}]
    if {$high <= 0} {
        error "$what: [format {%.4g%+.4gj} {*}$value] at $frequency Hz has no positive real part"
    }
    for {set step 0} {$step < 200} {incr step} {
        set a [expr {($low + $high) / 2}]
        lassign [complex_divide {1 0} [list [expr {$inverse_re - $a}] $inverse_im]] node_g node_c
        set error_g [expr {$node_g - 1.0 / (1.0 / $y_dc - $a)}]
        if {$error_g > 0} {
            set low $a
        } else {
            set high $a
        }
    }
    if {$a <= 0 || $node_g <= 0} {
        error "$what: no buffer fits [format {%.4g%+.4gj} {*}$value] at $frequency Hz and [format %.4g $y_dc] S at dc"
    }
    list [expr {1.0 / $a}] $node_g [expr {$node_c / $omega}]
}

# a sink i = max * tanh(v / knee) that carries a current with a conductance at a voltage
proc sink_fit {current conductance voltage} {
    set ratio [expr {$conductance * $voltage / $current}]
    if {$ratio <= 0 || $ratio >= 1} {
        error "a sink of [format %.4g $current] A at [format %.4g $voltage] V cannot show [format %.4g $conductance] S"
    }
    # 2x / sinh(2x) falls from 1 as x = voltage / knee rises
    set low 1e-9
    set high 50.0
    for {set step 0} {$step < 200} {incr step} {
        set x [expr {($low + $high) / 2}]
        if {2 * $x / sinh(2 * $x) > $ratio} {
            set low $x
        } else {
            set high $x
        }
    }
    list [expr {$current / tanh($x)}] [expr {$voltage / $x}]
}

# v1's capacitance c1 + c / (1 + (w tau)^2), seen at a low and a high frequency
proc coupling_split {low high frequency tau} {
    set follow [expr {1.0 / (1 + pow(2 * $::pi * $frequency * $tau, 2))}]
    set coupling [expr {($low - $high) / (1 - $follow)}]
    if {$coupling <= 0} {
        error "v1's capacitance does not fall with frequency ([format %.4g $low] and [format %.4g $high] F)"
    }
    list [expr {max($low - $coupling, 0.0)}] $coupling
}
