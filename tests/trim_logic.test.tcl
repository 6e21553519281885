# the trim logic's testbench (benches/trim_logic.tcl) on the design and on copies with the
# deliberate bugs of tests/cases/trim_logic applied, each with its known count

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tests harness.tcl]
set scratch [scratch_folder trim_logic]

# a copy of the logic, its model and its testbench, with the named patches applied
proc copy_with {name patches} {
    global root scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    foreach path {rtl/trim.sv model/ldo_dc.sv benches/trim_logic.tcl benches/trim_logic/testbench.sv} {
        file mkdir [file dirname [file join $folder $path]]
        file copy [file join $root $path] [file join $folder $path]
    }
    foreach patch $patches {
        exec patch -s -p1 -d $folder -i [file join $root tests cases trim_logic $patch.patch]
    }
    return $folder
}

# runs the testbench in folder; returns status and the figures it printed
proc run_bench {folder} {
    set saved [pwd]
    cd $folder
    set result [run_command [list tclsh benches/trim_logic.tcl]]
    cd $saved
    set figures {}
    foreach line [split [dict get $result output] \n] {
        if {[regexp {^(failures|reset_unknown_outputs) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    dict set result figures $figures
    return $result
}

proc expect_counts {result failures unknowns} {
    if {[dict get $result status] != 0} {
        error "exit [dict get $result status]: [dict get $result errors]"
    }
    set figures [dict get $result figures]
    foreach {figure expected} [list failures $failures reset_unknown_outputs $unknowns] {
        if {![dict exists $figures $figure]} {
            error "$figure not printed"
        }
        if {[dict get $figures $figure] != $expected} {
            error "$figure = [dict get $figures $figure], expected $expected"
        }
    }
}

# a run that must exit non-zero with fragment in its error text
proc expect_error {result fragment} {
    if {[dict get $result status] == 0} {
        error "exit 0, expected an error with \"$fragment\""
    }
    if {[string first $fragment [dict get $result errors]] < 0} {
        error "error text: [dict get $result errors]"
    }
}

case design_passes {
    expect_counts [run_bench [copy_with design {}]] 0 0
}

# five bits unknown at the 1.2 V setting, read once in reset and once after it; the 1.2 V code
# then survives each reset, and 18 checks miss (counts of one run of this copy, each miss read)
case reset_fault_counts_unknown_bits {
    expect_counts [run_bench [copy_with no_reset_high no_reset_high]] 18 10
}

# the second frame of the lock test overwrites the first, at both settings
case lock_fault_counts_two_misses {
    expect_counts [run_bench [copy_with no_lock no_lock]] 2 0
}

case range_fault_counts_misses {
    expect_counts [run_bench [copy_with range_swapped range_swapped]] 20 0
}

# 42 of the 46 checks miss (one run of this copy, each miss read)
case planted_fault_counts_misses {
    global root
    set folder [copy_with planted {}]
    exec patch -s -p1 -d $folder -i [file join $root tests faults trim_nominal_code.patch]
    expect_counts [run_bench $folder] 42 0
}

case missing_logic_fails {
    set folder [copy_with missing {}]
    file delete [file join $folder rtl trim.sv]
    expect_error [run_bench $folder] "rtl/trim.sv is missing"
}

case testbench_cut_short_fails {
    expect_error [run_bench [copy_with cut_short cut_short]] "did not reach its end"
}

case garbled_logic_fails {
    set folder [copy_with garbled {}]
    set handle [open [file join $folder rtl trim.sv] a]
    puts $handle "module garbled ("
    close $handle
    expect_error [run_bench $folder] "iverilog"
}

file delete -force $scratch
