#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts files.tcl]
source [file join $root scripts measure.tcl]

# scales entries of an ldo_va card; every name must be on the card exactly once
proc scale_card {card changes} {
    set lines [split $card \n]
    foreach change $changes {
        if {![regexp {^(\w+)=(\S+)$} $change -> name factor]} {
            error "a change is NAME=FACTOR, not \"$change\""
        }
        set factor [parse_positive $factor "the factor of $name"]
        set found [lsearch -all -regexp $lines "^\\+ $name="]
        if {[llength $found] != 1} {
            error "the card holds [llength $found] entries $name, not one"
        }
        set index [lindex $found 0]
        regexp {=(.*)$} [lindex $lines $index] -> value
        set value [parse_number [string trim $value] "the card's $name"]
        lset lines $index "+ $name=[format %.6g [expr {$value * $factor}]]"
    }
    join $lines \n
}

# sourced by the tests for scale_card alone
if {[file normalize $argv0] ne [file normalize [info script]]} {
    return
}

front_end {
    if {[llength $argv] < 2} {
        error "usage: tclsh benches/reach.tcl MODEL_RUN_FOLDER CASE \[NAME=FACTOR ...\]"
    }
    set changes [lassign $argv folder case]
    if {![regexp {^\w+$} $case]} {
        error "a case is named in letters, digits and _, not \"$case\""
    }
    set folder [file normalize $folder]
    set init [file join [file dirname [file dirname [file dirname $folder]]] spice]
    foreach path [list [file join $folder parameters.spice] [file join $folder step.sp] [file join $init .spiceinit]] {
        if {![file isfile $path]} {
            error "missing $path; run the model bench first"
        }
    }

    # the bench's own step deck, on the scaled card
    set card [file join $folder reach_$case.spice]
    spit $card [scale_card [slurp [file join $folder parameters.spice]] $changes]
    set deck [slurp [file join $folder step.sp]]
    set original [file join $folder parameters.spice]
    if {[string first $original $deck] < 0} {
        error "step.sp does not include $original"
    }
    set deck [string map [list $original $card step.txt reach_$case.txt] $deck]
    spit [file join $folder reach_$case.sp] $deck

    set ::env(SPICE_USERINIT_DIR) $init
    set started [pwd]
    cd $folder
    set status [catch {exec ngspice -b reach_$case.sp 2>@1} log]
    cd $started
    spit [file join $folder reach_$case.log] $log
    if {$status || [regexp -line {^\s*(Error|ERROR|Fatal).*$|[Tt]imestep too small} $log]} {
        error "ngspice failed on reach_$case.sp (see reach_$case.log)"
    }
    if {![regexp -line {^undershoot_mv = (\S+)\s*$} $log -> undershoot]} {
        error "reach_$case.log holds no undershoot_mv"
    }
    figure undershoot_mv [parse_number $undershoot "undershoot_mv"]
}
