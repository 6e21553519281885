set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set script scripts/stress.tcl
set cases tests/cases/stress

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2

source [file join $root tests harness.tcl]
set scratch [scratch_folder stress]

proc result {name ok {why ""}} {
    if {$ok} {
        puts "pass $name"
    } else {
        puts "fail $name: $why"
    }
}

source [file join $root scripts files.tcl]

# ngspice runs in the scratch folder so that it finds the kit's .spiceinit
proc simulate {deck} {
    global env root scratch
    set raw [file join $scratch [file rootname [file tail $deck]].raw]
    file delete $raw
    set init $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
    if {![file exists [file join $scratch .spiceinit]]} {
        if {[catch {file copy $init $scratch}]} {
            return ""
        }
        set handle [open [file join $scratch .spiceinit] a]
        puts $handle "set num_threads=1"
        close $handle
    }
    cd $scratch
    set failed [catch {exec ngspice -b [file join $root $deck] >& [file rootname $raw].log}]
    cd $root
    if {$failed || ![file exists $raw]} {
        return ""
    }
    return $raw
}

proc stress {deck raw} {
    global script scratch
    set out [file join $scratch stress.out]
    set err [file join $scratch stress.err]
    if {[catch {exec tclsh $script $deck $raw > $out 2> $err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status "crash: $message"
        }
    } else {
        set status 0
    }
    return [dict create status $status stdout [slurp $out] stderr [slurp $err]]
}

proc figure {output key} {
    if {[regexp -line "^$key = (\\S+)\$" $output -> value] && [string is double -strict $value]} {
        return $value
    }
    return ""
}

proc near {value expected tolerance} {
    expr {$value ne "" && abs($value - $expected) <= $tolerance}
}

proc expect_worst {name deck raw stress gateSource gateDrain gateBulk device pair time} {
    if {$raw eq ""} {
        result $name 0 "ngspice gave no raw file"
        return
    }
    set run [stress $deck $raw]
    set output [dict get $run stdout]
    if {[dict get $run status] != 0} {
        result $name 0 "exit [dict get $run status]: [string trim [dict get $run stderr]]"
        return
    }
    set found [figure $output max_gate_stress_v]
    if {![near $found $stress 1e-3]} {
        result $name 0 "max_gate_stress_v is '$found', expected $stress"
        return
    }
    set found [figure $output max_gate_source_v]
    if {![near $found $gateSource 1e-3]} {
        result $name 0 "max_gate_source_v is '$found', expected $gateSource"
        return
    }
    set found [figure $output max_gate_drain_v]
    if {![near $found $gateDrain 1e-3]} {
        result $name 0 "max_gate_drain_v is '$found', expected $gateDrain"
        return
    }
    # a bound such as <1.1 where gate to bulk is only met on a ramp through the threshold
    set found [figure $output max_gate_bulk_v]
    if {[regexp {^<(.*)$} $gateBulk -> bound]} {
        if {$found eq "" || $found >= $bound} {
            result $name 0 "max_gate_bulk_v is '$found', expected below $bound"
            return
        }
    } elseif {![near $found $gateBulk 1e-3]} {
        result $name 0 "max_gate_bulk_v is '$found', expected $gateBulk"
        return
    }
    if {![regexp -line {^note: worst (\S+) (\S+) at (\S+) s$} $output -> foundDevice foundPair foundTime]} {
        result $name 0 "no worst device line"
        return
    }
    if {$foundDevice ne $device || $foundPair ne $pair} {
        result $name 0 "worst is $foundDevice $foundPair, expected $device $pair"
        return
    }
    if {![string is double -strict $foundTime] || ![near $foundTime $time 1e-12]} {
        result $name 0 "worst at $foundTime s, expected $time s"
        return
    }
    result $name 1
}

proc expect_short {name deck raw count device pair stress time verdict} {
    if {$raw eq ""} {
        result $name 0 "ngspice gave no raw file"
        return
    }
    set run [stress $deck $raw]
    set output [dict get $run stdout]
    if {[dict get $run status] != 0} {
        result $name 0 "exit [dict get $run status]: [string trim [dict get $run stderr]]"
        return
    }
    set found [figure $output short_gate_over_3v_count]
    if {![string is integer -strict $found] || $found != $count} {
        result $name 0 "short_gate_over_3v_count is '$found', expected $count"
        return
    }
    if {![regexp -line {^note: worst short device (\S+) (\S+) (\S+) V at (\S+) s, L = \S+ um, (\S+) 3\.0 V$} $output \
            -> foundDevice foundPair foundStress foundTime foundVerdict]} {
        result $name 0 "no worst short device line"
        return
    }
    if {$foundDevice ne $device || $foundPair ne $pair || $foundVerdict ne $verdict} {
        result $name 0 "worst short device is $foundDevice $foundPair ($foundVerdict), expected $device $pair ($verdict)"
        return
    }
    if {![near $foundStress $stress 1e-3] || ![string is double -strict $foundTime] || ![near $foundTime $time 1e-12]} {
        result $name 0 "worst short device at $foundStress V and $foundTime s, expected $stress V at $time s"
        return
    }
    result $name 1
}

proc expect_error {name deck raw pattern} {
    set run [stress $deck $raw]
    set output [dict get $run stdout]
    set message [string trim [dict get $run stderr]]
    if {[dict get $run status] != 1} {
        result $name 0 "exit [dict get $run status], expected 1"
    } elseif {[regexp {max_gate} $output]} {
        result $name 0 "printed a figure: [string trim $output]"
    } elseif {![regexp {^error: } $message]} {
        result $name 0 "stderr does not begin with 'error:': $message"
    } elseif {![regexp -nocase -- $pattern $message]} {
        result $name 0 "message '$message' does not match '$pattern'"
    } else {
        result $name 1
    }
}

# simulated cases

set gdRaw [simulate $cases/gd_first.sp]
set gsRaw [simulate $cases/gs_second.sp]
set opRaw [simulate $cases/operating_point.sp]
set gbFirstRaw [simulate $cases/gb_first.sp]
set gbLastRaw [simulate $cases/gb_last.sp]
set gbInvertedRaw [simulate $cases/gb_inverted.sp]
set shortFirstRaw [simulate $cases/short_first.sp]
set shortLastRaw [simulate $cases/short_last.sp]

expect_worst stress_gd_first $cases/gd_first.sp $gdRaw 3.4 2.0 3.4 <1.1 xfirst.x1.xm1 gd 1e-9
expect_worst stress_gs_second $cases/gs_second.sp $gsRaw 3.4 3.4 2.0 <1.1 xsecond.x1.xm1 gs 3e-9
expect_worst stress_root_include $cases/root_include.sp $gdRaw 3.4 2.0 3.4 <1.1 xfirst.x1.xm1 gd 1e-9
expect_worst stress_gb_first $cases/gb_first.sp $gbFirstRaw 3.6 2.5 2.5 3.6 xfirst.x1.xm1 gb 1e-9
expect_worst stress_gb_last $cases/gb_last.sp $gbLastRaw 3.6 2.5 2.5 3.6 xsecond.x1.xm1 gb 3e-9
expect_worst stress_gb_inverted $cases/gb_inverted.sp $gbInvertedRaw 2.8 2.8 2.8 2.0 xfirst.x1.xm1 gs 1e-9

# short devices: nmos below 0.6 um and pmos below 0.5 um over 3.0 V, gate to bulk left out
expect_short stress_short_first $cases/short_first.sp $shortFirstRaw 2 xm1 gs 3.2 1e-9 above
expect_short stress_short_last $cases/short_last.sp $shortLastRaw 2 xm5 gd 3.2 9e-9 above
expect_short stress_short_gate_bulk $cases/gb_last.sp $gbLastRaw 0 xfirst.x1.xm1 gs 2.5 1e-9 within

if {$gdRaw eq ""} {
    result stress_output_form 0 "ngspice gave no raw file"
} else {
    set output [dict get [stress $cases/gd_first.sp $gdRaw] stdout]
    set keys {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s*=\s*[-+]?[0-9.]} $line -> key]} {
            lappend keys $key
        }
    }
    set expected {max_gate_stress_v max_gate_source_v max_gate_drain_v max_gate_bulk_v short_gate_over_3v_count}
    result stress_output_form [expr {$keys eq $expected}] "figures printed are {$keys}, expected {$expected}"
}

# failures

expect_error stress_missing_raw $cases/gd_first.sp [file join $scratch absent.raw] {cannot read raw file}

set empty [file join $scratch empty.sp]
spit $empty ""
expect_error stress_empty_deck $empty $gdRaw {is empty}

if {$gdRaw eq ""} {
    foreach name {stress_truncated_raw stress_garbled_value stress_garbled_header stress_absent_node stress_missing_include
                  stress_unparsed_line stress_nokit_device stress_no_mos stress_bad_length stress_no_length
                  stress_unknown_model} {
        result $name 0 "ngspice gave no raw file"
    }
} else {
    set text [slurp $gdRaw]
    set lines [split $text \n]

    set truncated [file join $scratch truncated.raw]
    spit $truncated [join [lrange $lines 0 [expr {[llength $lines] * 2 / 3}]] \n]
    expect_error stress_truncated_raw $cases/gd_first.sp $truncated {ends after}

    set garbled [file join $scratch garbled.raw]
    if {[regsub {(Values:\n[^\n]*\n\s*)[^\s]+} $text {\1garbled} corrupt]} {
        spit $garbled $corrupt
        expect_error stress_garbled_value $cases/gd_first.sp $garbled {garbled}
    } else {
        result stress_garbled_value 0 "no Values block in the raw file"
    }

    set header [file join $scratch header.raw]
    if {[regsub -line {^No\. Points:.*$} $text {Points are not counted} corrupt]} {
        spit $header $corrupt
        expect_error stress_garbled_header $cases/gd_first.sp $header {header}
    } else {
        result stress_garbled_header 0 "point count not found in the raw file"
    }

    expect_error stress_absent_node $cases/absent_node.sp $gdRaw {node spare of device xmspare}
    expect_error stress_missing_include $cases/missing_include.sp $gdRaw {no_such_cells\.sp}
    expect_error stress_unparsed_line $cases/unparsed.sp $gdRaw {unparsed\.sp:6: unparsed line}
    expect_error stress_nokit_device $cases/nokit.sp $gdRaw {nokit_nmos}
    expect_error stress_no_mos $cases/no_mos.sp $gdRaw {no MOS device}
    expect_error stress_bad_length $cases/bad_length.sp $gdRaw {bad_length\.sp:3: cannot read the length l=\{lgate\}}
    expect_error stress_no_length $cases/no_length.sp $gdRaw {no_length\.sp:3: MOS device xm1 gives no length}
    expect_error stress_unknown_model $cases/unknown_model.sp $gdRaw {model nch, whose rating is unknown}
}

if {$opRaw eq ""} {
    result stress_no_time 0 "ngspice gave no raw file"
} else {
    expect_error stress_no_time $cases/operating_point.sp $opRaw {no time vector}
}

file delete -force $scratch
