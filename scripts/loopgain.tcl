source [file join [file dirname [file normalize [info script]]] measure.tcl]

front_end {
    if {![llength $argv]} {
        error "usage: tclsh scripts/loopgain.tcl FILE \[FILE ...\]"
    }

    set worst_phase ""
    set worst_gain ""
    set count 0
    foreach path $argv {
        set margins [loop_gain_margins $path]

        set crossings [dict get $margins unity]
        if {![llength $crossings]} {
            error "$path: the loop gain never crosses unity, so its phase margin is unknown"
        }
        foreach crossing $crossings {
            lassign $crossing frequency margin
            incr count
            if {$worst_phase eq "" || $margin < $worst_phase} {
                set worst_phase $margin
                set worst_unity $frequency
                set worst_path $path
            }
        }

        set gain [gain_margin_crossings $margins]
        set highest_unity [format %.6g [dict get $gain highest_unity]]
        foreach crossing [dict get $gain ignored] {
            note "$path: the phase crossing at [format %.6g [lindex $crossing 0]] Hz lies below the highest unity crossing ($highest_unity Hz), so it is not a gain margin"
        }
        foreach crossing [dict get $gain unstable] {
            note "$path: the phase crossing at [format %.6g [lindex $crossing 0]] Hz is kept, because the unity crossing above it has a negative phase margin"
        }
        set phase_crossings [dict get $gain counted]
        if {![llength $phase_crossings]} {
            set highest [format %.6g [dict get $margins highest_frequency]]
            if {[llength [dict get $margins phase]]} {
                note "$path: no phase crossing lies above the highest unity crossing ($highest_unity Hz), so the gain margin is taken at the highest frequency ($highest Hz)"
            } else {
                note "$path: the phase never reaches -180 degrees, so the gain margin is taken at the highest frequency ($highest Hz)"
            }
            set phase_crossings [list [list [dict get $margins highest_frequency] [dict get $margins highest_margin]]]
        }
        foreach crossing $phase_crossings {
            set margin [lindex $crossing 1]
            if {$worst_gain eq "" || $margin < $worst_gain} {
                set worst_gain $margin
            }
        }
    }

    note "worst unity crossing in $worst_path"
    figure phase_margin_deg $worst_phase
    figure unity_hz $worst_unity
    figure crossings $count
    figure gain_margin_db $worst_gain
}
