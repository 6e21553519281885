#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "flow/run.tcl: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    return $text
}

# slack rounded down to the picosecond, so that a small miss never prints as zero
proc format_ns {value} {
    return [format %.3f [expr {floor($value * 1000.0) / 1000.0}]]
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
set root [pwd]
set config [file join $root flow config.mk]
set constraints [file join $root flow constraint.sdc]
if {![file exists $config]} { fail "run from the project root" }

if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) flow]
} else {
    set work [file join $root build flow]
}
set reports [file join $work reports ihp-sg13g2 trim base]
set results [file join $work results ihp-sg13g2 trim base]
set logs [file join $work logs ihp-sg13g2 trim base]
set library [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set liberty [dict create \
    slow [file join $library sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $library sg13g2_stdcell_fast_1p32V_m40C.lib]]

set openroad [file join $env(FLOW_HOME) .. tools install OpenROAD bin openroad]
if {![file executable $openroad]} { set openroad openroad }

# flow from scratch
# yosys-abc hangs where TERM is unset and TMPDIR is a long path
set env(TMPDIR) /tmp
file delete -force $work
file mkdir $work
set flow_log [file join $work flow.log]
if {[catch {exec make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
        WORK_HOME=$work NUM_CORES=1 finish >& $flow_log}]} {
    fail "the flow failed, see $flow_log"
}

# route violations
# a clean route leaves an empty report, so the count is checked against the router's own log
set report [file join $reports 5_route_drc.rpt]
if {![file isfile $report]} { fail "no route DRC report at $report" }
set violations [regexp -all -line {^\s*violation type:} [read_text $report]]
set route_log [read_text [file join $logs 5_2_route.log]]
if {![regexp {Complete detail routing} $route_log]} { fail "detailed route did not complete" }
set counts [regexp -all -inline {Number of violations = (\d+)} $route_log]
if {$counts eq ""} { fail "no violation count in the route log" }
if {[lindex $counts end] != $violations} {
    fail "route DRC report has $violations violations, the route log [lindex $counts end]"
}

# timing at each corner
set odb [file join $results 6_final.odb]
set spef [file join $results 6_final.spef]
foreach path [list $odb $spef {*}[dict values $liberty]] {
    if {![file isfile $path]} { fail "missing $path" }
}
dict for {corner lib} $liberty {
    set script [file join $work sta_$corner.tcl]
    set channel [open $script w]
    puts $channel [string map [list @LIB@ $lib @ODB@ $odb @SDC@ $constraints @SPEF@ $spef] {
if {[catch {
    read_liberty {@LIB@}
    read_db {@ODB@}
    read_sdc {@SDC@}
    set_propagated_clock [all_clocks]
    read_spef {@SPEF@}
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05
    report_checks -path_delay max -digits 3
    report_checks -path_delay min -digits 3
    puts "setup_slack = [worst_slack -max]"
    puts "hold_slack = [worst_slack -min]"
} message]} {
    puts "error: $message"
    exit 1
}
}]
    close $channel
    set sta_log [file join $work sta_$corner.log]
    if {[catch {exec $openroad -no_init -no_splash -threads 1 -exit $script >& $sta_log}]} {
        fail "timing at the $corner corner failed, see $sta_log"
    }
    set text [read_text $sta_log]
    set worst {}
    foreach check {setup hold} {
        if {![regexp -line "^${check}_slack = (\\S+)\$" $text -> value]
                || ![string is double -strict $value] || abs($value) > 1e6} {
            fail "no $check slack at the $corner corner in $sta_log"
        }
        lappend worst $value
    }
    set slack($corner) [tcl::mathfunc::min {*}$worst]
}

puts "route_violations = $violations"
puts "worst_slack_slow_ns = [format_ns $slack(slow)]"
puts "worst_slack_fast_ns = [format_ns $slack(fast)]"
