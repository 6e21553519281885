set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases tests/cases/sweeps
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
source scripts/files.tcl
source scripts/sweep_tables.tcl
source scripts/steps.tcl

# harness

source tests/harness.tcl
set scratch [scratch_folder sweeps]

proc expect_equal {value expected} {
    if {$value ne $expected} {
        error "got \"$value\", expected \"$expected\""
    }
}

proc load_steps {name args} {
    run_script scripts/steps.tcl load $::cases/$name {*}$args
}

proc line_steps {name args} {
    run_script scripts/steps.tcl line $::cases/$name {*}$args
}

# load steps: breakpoints in generate.tcl

case steps_load_known {
    set found [figures [load_steps load_step.txt output 1e-6 22e-6 0.012]]
    expect_near $found undershoot_mv 120 0.01
    expect_near $found overshoot_mv 145 0.01
    expect_near $found rise_settling_us 1.328 0.001
    expect_near $found fall_settling_us [expr {0.1 + 0.9 * 0.133 / 0.155}] 0.001
}

case steps_load_deepest_last {
    set found [figures [load_steps load_deepest_last.txt output 1e-6 22e-6 0.012]]
    expect_near $found undershoot_mv 130 0.01
    expect_near $found overshoot_mv 160 0.01
    expect_near $found rise_settling_us 2.904 0.001
    expect_near $found fall_settling_us 2.925 0.001
}

case steps_load_edges_out_of_order {
    expect_failure [load_steps load_step.txt output 22e-6 1e-6 0.012] "does not follow"
}

case steps_load_unsettled_tail {
    expect_failure [load_steps load_ringing_tail.txt output 1e-6 22e-6 0.012] "so it has not settled"
}

case steps_load_short_record {
    expect_failure [load_steps load_short.txt output 1e-6 22e-6 0.012] "short of the 20 us"
}

case steps_load_garbled {
    expect_failure [load_steps load_text.txt output 1e-6 22e-6 0.012] "is not a number: \"1.2x\""
}

case steps_load_missing {
    expect_failure [load_steps absent.txt output 1e-6 22e-6 0.012] "no such file"
    expect_failure [load_steps load_step.txt vout 1e-6 22e-6 0.012] "no column \"vout\""
    expect_failure [load_steps load_step.txt output 1e-6 22e-6] "usage"
}

# line steps

case steps_line_known {
    set found [figures [line_steps line_step.txt output 5e-6 55e-6]]
    expect_near $found first_deviation_mv 40 0.01
    expect_near $found second_deviation_mv -25 0.01
}

case steps_line_larger_second {
    set found [figures [line_steps line_larger_second.txt output 5e-6 55e-6]]
    expect_near $found first_deviation_mv 30 0.01
    expect_near $found second_deviation_mv -35 0.01
}

case steps_line_unsettled_before {
    expect_failure [line_steps line_unsettled.txt output 5e-6 55e-6] "4 mV in the 1 us before the step at 55 us"
}

case steps_line_garbled {
    expect_failure [line_steps line_text.txt output 5e-6 55e-6] "is not a number: \"nan\""
    expect_failure [line_steps line_step.txt output 55e-6 5e-6] "does not follow"
}

case steps_rail_exit {
    set supplies {3.3 3.3 1.6 1.6 1.6}
    expect_equal [rail_exit {1.2 1.2 1.2 1.2 1.2} $supplies 0.5] ""
    expect_equal [rail_exit {1.2 3.8 2.1 -0.5 1.2} $supplies 0.5] ""
    expect_equal [rail_exit {1.2 1.2 2.2 -0.6 1.2} $supplies 0.5] 2
    expect_equal [rail_exit {1.2 1.2 -0.6 2.2 1.2} $supplies 0.5] 2
    expect_equal [rail_exit {1.2 3.81 1.2 1.2 -9} $supplies 0.5] 1
}

# tables

proc load_row {args} {
    dict merge {view model corner tt setting_v 1.2 step_ma 20 edge_ns 100 cload_pf 100
        undershoot_mv 100 overshoot_mv 90 rise_settling_us 1 fall_settling_us 1
        undershoot_check {} settling_check {} status ok} $args
}

case tables_csv_round_trip {
    set path [file join $scratch round.csv]
    set rows [list [load_row] [load_row corner slow_hot undershoot_mv "" status "failed: a, \"b\"; c"]]
    write_csv $path $load_columns $rows
    set back [read_csv $path $load_columns]
    expect_equal [dict get [lindex $back 1] status] "failed: a, \"b\"; c"
    expect_equal [dict get [lindex $back 1] undershoot_mv] ""
    expect_equal [expr {[dict get [lindex $back 0] undershoot_mv] == 100}] 1
}

case tables_csv_garbled {
    set path [file join $scratch garbled.csv]
    set header [csv_line $load_columns]
    foreach {body fragment} [list \
        "view,corner\nmodel,tt" "the header is not" \
        "$header\nmodel,tt,1.2" "3 fields for 13 columns" \
        "$header\nmodel,tt,1.2,20,100,100,100,90,1,1,,,\"failed: open" "unterminated quote" \
        "$header\nmodel,tt,1.2,20,1OO,100,100,90,1,1,,,ok" "edge_ns is not a number" \
        "$header\nmodel,tt,1.2,20,100,100,100,90,1,1,,,fine" "status \"fine\"" \
        "$header\nschematic,tt,1.2,20,100,100,100,90,1,1,,,ok" "view \"schematic\"" \
        "$header" "no rows"] {
        spit $path $body
        fails $fragment {read_csv $path $load_columns}
    }
    fails "no such file" {read_csv [file join $scratch absent.csv] $load_columns}
}

case tables_specification_marks {
    expect_equal [load_checks [load_row undershoot_mv 149.9 rise_settling_us 2.9]] {undershoot_check met settling_check met}
    expect_equal [load_checks [load_row undershoot_mv 150.1]] {undershoot_check missed settling_check met}
    expect_equal [load_checks [load_row rise_settling_us 3.2 fall_settling_us 2.0]] {undershoot_check met settling_check missed}
    expect_equal [load_checks [load_row rise_settling_us 2.0 fall_settling_us 3.2]] {undershoot_check met settling_check missed}
    expect_equal [load_checks [load_row undershoot_mv "" fall_settling_us ""]] {undershoot_check failed settling_check failed}
    expect_equal [load_checks [load_row edge_ns 10 undershoot_mv 300]] {undershoot_check {} settling_check {}}
    expect_equal [load_checks [load_row cload_pf 50 undershoot_mv 300]] {undershoot_check {} settling_check {}}
}

case tables_worst_either_order {
    set rows [list [load_row corner tt undershoot_mv 100] [load_row corner slow_hot undershoot_mv 300] \
        [load_row corner fast_hot undershoot_mv 200]]
    foreach order [list $rows [lreverse $rows]] {
        lassign [worst_row $order {column undershoot_mv}] worst missing
        expect_equal [list [dict get $worst corner] $missing] {slow_hot 0}
    }
    set rows [list [load_row rise_settling_us 4 fall_settling_us 1] [load_row corner slow_cold rise_settling_us 1 fall_settling_us 5]]
    foreach order [list $rows [lreverse $rows]] {
        expect_equal [dict get [lindex [worst_row $order settling] 0] corner] slow_cold
    }
}

case tables_worst_by_magnitude {
    set rows [list [dict create corner tt deviation 40] [dict create corner slow_hot deviation -50] \
        [dict create corner fast_cold deviation ""]]
    foreach order [list $rows [lreverse $rows]] {
        lassign [worst_row $order {column deviation} 1] worst missing
        expect_equal [list [dict get $worst deviation] $missing] {-50 1}
        expect_equal [dict get [lindex [worst_row $order {column deviation}] 0] deviation] 40
    }
    expect_equal [worst_cell $rows {column deviation} %+.1f line_where 1] "-50.0 (slow_hot), 1 failed"
    expect_equal [worst_cell [lrange $rows 2 2] {column deviation} %+.1f line_where 1] failed
}

case tables_load_document {
    set rows [list [load_row undershoot_mv 148.6] [load_row corner slow_hot undershoot_mv 267.5 fall_settling_us 10.2] \
        [load_row corner fast_cold setting_v 1.0 undershoot_mv "" status "failed: undershoot: broken"] \
        [load_row edge_ns 10 undershoot_mv 400] [load_row view transistors undershoot_mv 167.2]]
    set text [load_document $rows "make sweep-load" "tclsh scripts/sweep_tables.tcl load IN OUT"]
    foreach fragment {
        "   * - slow_hot\n     - 1.2\n     - 267.5\n     - missed\n     - 90.0\n     - 1.00\n     - 10.20\n     - missed"
        "   * - tt\n     - 1.2\n     - 148.6\n     - met"
        "     - 267.5 (slow_hot, 1.2 V), 1 failed, limit 150 missed"
        "     - 400.0 (tt, 1.2 V)\n"
        "   * - 20 mA, 100 ns, 100 pF, 1.2 V\n     - 148.6\n     - 167.2\n"
        "   * - model\n     - 1\n     - 20\n     - 100 ns\n     - 100\n     - fast_cold\n     - 1.0\n     - undershoot: broken"
    } {
        if {[string first $fragment $text] < 0} {
            error "the document lacks \"[string map {\n |} $fragment]\""
        }
    }
}

proc line_row {args} {
    dict merge {view model corner tt low_v 1.6 high_v 3.6 ramp_ns 10000 load_ma 0
        rise_deviation_mv 40 fall_deviation_mv -30 status ok} $args
}

case tables_line_document {
    set rows [list [line_row] [line_row corner slow_hot rise_deviation_mv -60 fall_deviation_mv 20] \
        [line_row corner fast_hot rise_deviation_mv 55 fall_deviation_mv -10] \
        [line_row view transistors rise_deviation_mv 44]]
    set text [line_document $rows "make sweep-line" "tclsh scripts/sweep_tables.tcl line IN OUT"]
    foreach fragment {
        "   * - 1.6 to 3.6 V\n     - 0\n     - -60.0 (slow_hot)\n"
        "   * - 3.6 to 1.6 V\n     - 0\n     - -30.0 (tt)\n"
        "   * - slow_hot\n     - 0\n     - -60.0\n     - +20.0\n"
        "   * - 1.6 and 3.6 V, 10 us ramps, 0 mA\n     - +40.0\n     - +44.0\n     - -30.0\n     - -30.0\n"
        "Every run of ``make sweep-line`` finished"
    } {
        if {[string first $fragment $text] < 0} {
            error "the document lacks \"[string map {\n |} $fragment]\""
        }
    }
}

# the driver on the model, with one corner that runs, one without its card and one whose card is broken

case sweeps_driver {
    set models [file join $scratch models]
    set out [file join $scratch out]
    file mkdir $models/tt $models/slow_hot $models/fast_cold
    foreach corner {tt slow_hot fast_cold} {
        spit $models/$corner/header.spice ".option method=gear reltol=1e-4 rshunt=1e12\n.temp 27\n.param vdd=3.3\n"
    }
    file copy -force $cases/parameters.spice $models/tt/parameters.spice
    spit $models/fast_cold/parameters.spice ".model ldo_va no_such_module\n"
    set result [run_script benches/sweeps.tcl load $models $out --corners tt,slow_hot,fast_cold --jobs 1 \
        --only step20ma_edge100ns_load100pf_set1.2]
    expect_failure $result "3 of 4 runs failed"
    set rows [read_csv $out/load.csv $load_columns]
    expect_equal [llength $rows] 4
    lassign $rows tt slow_hot fast_cold transistors
    expect_equal [dict get $tt status] ok
    # the model bench's own step at tt, from this card, gives 148.6 mV
    expect_near $tt undershoot_mv 148.6 5
    expect_equal [dict get $tt undershoot_check] met
    if {[dict get $tt overshoot_mv] <= 0 || [dict get $tt rise_settling_us] <= 0 || [dict get $tt fall_settling_us] <= 0} {
        error "tt figures are not all positive: $tt"
    }
    expect_equal [list [dict get $slow_hot corner] [string match "failed: deck: missing */slow_hot/parameters.spice" [dict get $slow_hot status]]] {slow_hot 1}
    expect_equal [list [dict get $fast_cold corner] [string match "failed: *" [dict get $fast_cold status]] [dict get $fast_cold undershoot_mv]] {fast_cold 1 {}}
    expect_equal [list [dict get $transistors view] [string match "failed: deck: missing */tt/cells.spice" [dict get $transistors status]]] {transistors 1}
}

case sweeps_driver_usage {
    expect_failure [run_script benches/sweeps.tcl sideways a b] "usage"
    expect_failure [run_script benches/sweeps.tcl load a b --jobs 0] "--jobs"
}

file delete -force $scratch
