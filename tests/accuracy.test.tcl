set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tests harness.tcl]
set scratch [scratch_folder accuracy]

proc run {script args} {
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    list $status $output
}

# accuracy summary

proc sample_run {folder error drift} {
    file mkdir [file join $::scratch runs $folder]
    write [file join runs $folder run.log] "vout_error_mv = $error\ndrift_mv = $drift\n"
}

case accuracy_statistics {
    file delete -force [file join $scratch runs]
    sample_run tt_vset_1.2_sample_1 -2 0.1
    sample_run tt_vset_1.2_sample_2 0 -0.3
    sample_run tt_vset_1.2_sample_3 2 0.2
    lassign [run scripts/accuracy.tcl [file join $scratch runs] 3] status output
    if {$status} {
        error "exit $status: $output"
    }
    set line [lsearch -inline [split $output \n] "tt *"]
    set expected {tt 1.2 3 0.00 2.00 -6.00 6.00 -2.00 2.00 6.00 0.30}
    if {[string trim [regsub -all {\s+} $line " "]] ne $expected} {
        error "line \"$line\""
    }
}

case accuracy_short_count {
    lassign [run scripts/accuracy.tcl [file join $scratch runs] 4] status output
    if {!$status || [string first "3 samples, not 4" $output] < 0} {
        error "exit $status: $output"
    }
}

case accuracy_missing_figure {
    file mkdir [file join $scratch runs fast_hot_vset_1.0_sample_1]
    write [file join runs fast_hot_vset_1.0_sample_1 run.log] "drift_mv = 0.1\n"
    lassign [run scripts/accuracy.tcl [file join $scratch runs] 3] status output
    if {!$status || [string first "printed no vout_error_mv" $output] < 0} {
        error "exit $status: $output"
    }
}

file delete -force $scratch
