set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases tests/cases/rules

set python ""
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
} elseif {[file executable /opt/eda/bin/python3]} {
    set python /opt/eda/bin/python3
}

# harness

source [file join $root tests harness.tcl]
set scratch [scratch_folder rules]

proc build {case} {
    set gds [file join $::scratch $case.gds]
    if {![file exists $gds]} {
        exec $::python $::cases/build.py $::cases/$case.txt $gds 2>@1
    }
    return $gds
}

proc check {gds args} {
    set result [run_command [list $::python scripts/rules.py $gds {*}$args]]
    dict set result errors [string trim [dict get $result errors]]
}

# runs a case and compares figures; a value of none must match exactly, a
# number within the tolerance, and every violation count not named must be 0
proc expect {case status expected {tolerance 0.0005}} {
    set result [check [build $case]]
    if {[dict get $result status] != $status} {
        error "exit [dict get $result status], expected $status: [dict get $result errors]"
    }
    if {[dict get $result errors] ne ""} {
        error "stderr: [dict get $result errors]"
    }
    set found [parse_figures [dict get $result output]]
    dict for {name value} $expected {
        if {![dict exists $found $name]} {
            error "no $name"
        }
        set got [dict get $found $name]
        if {$value eq "none" || [string match *_violations $name]} {
            if {$got ne $value} {
                error "$name is $got, expected $value"
            }
        } elseif {![string is double -strict $got] || abs($got - $value) > $tolerance} {
            error "$name is $got, expected $value"
        }
    }
    dict for {name value} $found {
        if {[string match *_violations $name] && ![dict exists $expected $name] && $value ne "0"} {
            error "$name is $value, expected 0"
        }
    }
    return [dict get $result output]
}

proc first_violation {output rule} {
    foreach line [split $output \n] {
        if {[string match "note: $rule violation *" $line]} {
            return $line
        }
    }
    error "no $rule violation listed"
}

proc expect_error {gds pattern args} {
    set result [check $gds {*}$args]
    if {[dict get $result status] != 2} {
        error "exit [dict get $result status], expected 2"
    }
    if {[string trim [dict get $result output]] ne ""} {
        error "printed [string trim [dict get $result output]]"
    }
    if {![regexp {^error: } [dict get $result errors]]} {
        error "stderr does not begin with 'error:': [dict get $result errors]"
    }
    if {![regexp -nocase -- $pattern [dict get $result errors]]} {
        error "message '[dict get $result errors]' does not match '$pattern'"
    }
}

if {$python eq ""} {
    puts "fail rules_python: PYTHON_EXE is unset and /opt/eda/bin/python3 is absent"
    exit 0
}
set found [auto_execok $python]
if {$found eq "" || ![file executable [lindex $found 0]]} {
    puts "fail rules_python: $python is not executable"
    exit 0
}

# latch-up tie distance

case rules_lu_b_15 {
    expect lu_b_15 0 {lu_b_max_distance_um 15.0 lu_b_violations 0} 0.005
}
case rules_lu_b_25 {
    expect lu_b_25 1 {lu_b_max_distance_um 25.0 lu_b_violations 1} 0.005
}
case rules_lu_b_far_end {
    expect lu_b_far_end 1 {lu_b_max_distance_um 30.0 lu_b_violations 1} 0.005
}
case rules_lu_b_worse_first {
    set output [expect lu_b_worse_first 1 {lu_b_max_distance_um 30.0 lu_b_violations 2} 0.005]
    set line [first_violation $output lu_b]
    if {![string match "* 30.000 um * area 0.000,31.500 2.000,32.000" $line]} {
        error "first listed is '$line'"
    }
}
case rules_lu_b_worse_last {
    set output [expect lu_b_worse_last 1 {lu_b_max_distance_um 30.0 lu_b_violations 2} 0.005]
    set line [first_violation $output lu_b]
    if {![string match "* 30.000 um * area 31.500,0.000 32.000,2.000" $line]} {
        error "first listed is '$line'"
    }
}

# Metal1

case rules_metal1_020 {
    expect metal1_020 1 {metal1_wide_space_min_um 0.200 metal1_wide_space_violations 1}
}
case rules_metal1_023 {
    expect metal1_023 0 {metal1_wide_space_min_um 0.230 metal1_wide_space_violations 0}
}
case rules_metal1_narrow {
    expect metal1_narrow 0 {metal1_wide_space_min_um none metal1_wide_space_violations 0}
}
case rules_metal1_short_run {
    expect metal1_short_run 0 {metal1_wide_space_min_um none metal1_wide_space_violations 0}
}
case rules_metal1_worse_first {
    set output [expect metal1_worse_first 1 {metal1_wide_space_min_um 0.150 metal1_wide_space_violations 2}]
    set line [first_violation $output metal1_wide_space]
    if {$line ne "note: metal1_wide_space violation 0.150 um at 50.575,2.500"} {
        error "first listed is '$line'"
    }
}
case rules_metal1_worse_last {
    set output [expect metal1_worse_last 1 {metal1_wide_space_min_um 0.150 metal1_wide_space_violations 2}]
    set line [first_violation $output metal1_wide_space]
    if {$line ne "note: metal1_wide_space violation 0.150 um at 60.575,2.500"} {
        error "first listed is '$line'"
    }
}
case rules_metal1_wide10_05 {
    expect metal1_wide10_05 1 {metal1_wide10_space_min_um 0.500 metal1_wide10_space_violations 1}
}
case rules_metal1_wide10_07 {
    expect metal1_wide10_07 0 {metal1_wide10_space_min_um 0.700 metal1_wide10_space_violations 0}
}
case rules_metal1_wide10_short_run {
    expect metal1_wide10_short_run 0 {metal1_wide10_space_min_um none metal1_wide10_space_violations 0}
}

# Metal2 to Metal5

foreach {name status value count kind} {
    023 1 0.230 1 wide_space
    025 0 0.250 0 wide_space
    narrow 0 none 0 wide_space
    wide10_05 1 0.500 1 wide10_space
    wide10_07 0 0.700 0 wide10_space
} {
    set expected {}
    foreach number {2 3 4 5} {
        dict set expected metal${number}_${kind}_min_um $value
        dict set expected metal${number}_${kind}_violations $count
    }
    case rules_metaln_$name {
        expect metaln_$name $status $expected
    }
}

# TopMetal2

case rules_topmetal2_4 {
    expect topmetal2_4 1 {topmetal2_wide_space_min_um 4.000 topmetal2_wide_space_violations 1}
}
case rules_topmetal2_55 {
    expect topmetal2_55 0 {topmetal2_wide_space_min_um 5.500 topmetal2_wide_space_violations 0}
}
case rules_topmetal2_short_run {
    expect topmetal2_short_run 0 {topmetal2_wide_space_min_um none topmetal2_wide_space_violations 0}
}
case rules_topmetal2_narrow {
    expect topmetal2_narrow 0 {topmetal2_wide_space_min_um none topmetal2_wide_space_violations 0}
}

# output form and cell choice

case rules_output_form {
    set names {}
    foreach {name value} [figures [check [build metal1_023]]] {
        lappend names $name
    }
    set expected {lu_b_max_distance_um lu_b_violations}
    foreach layer {metal1 metal2 metal3 metal4 metal5} {
        foreach kind {wide_space wide10_space} {
            lappend expected ${layer}_${kind}_min_um ${layer}_${kind}_violations
        }
    }
    lappend expected topmetal2_wide_space_min_um topmetal2_wide_space_violations
    if {$names ne $expected} {
        error "figures {$names}, expected {$expected}"
    }
}
case rules_named_cell {
    set result [check [build lu_b_15] top]
    if {[dict get $result status] != 0} {
        error "exit [dict get $result status]: [dict get $result errors]"
    }
}

# failures

case rules_missing_gds {
    expect_error [file join $scratch absent.gds] {no such file}
}
case rules_garbled_gds {
    set garbled [file join $scratch garbled.gds]
    set handle [open $garbled w]
    puts $handle "this is not a stream file"
    close $handle
    expect_error $garbled {cannot read}
}
case rules_empty_layout {
    expect_error [build empty] {no Activ}
}
case rules_no_tie {
    expect_error [build lu_b_no_tie] {no substrate tie}
}
case rules_unused_metal {
    expect no_topmetal2 0 {topmetal2_wide_space_min_um none topmetal2_wide_space_violations 0}
}
case rules_missing_cell {
    expect_error [build lu_b_15] {no cell ldo_core} ldo_core
}

file delete -force $scratch
