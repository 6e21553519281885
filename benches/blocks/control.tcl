#!/usr/bin/env tclsh

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set schematic [file join $root xschem control.sch]
set bench [file join $root benches blocks control_tb.sp]
set output [file join $root build control]
set started [clock milliseconds]

source [file join $root scripts files.tcl]

# corners: name, models, temperature, supply
# "crossings" runs the extra process, supply and temperature crossings instead
set corners {
    tt_27c_3v3   mos_tt res_typ cap_typ  27 3.3
    ss_125c_1v6  mos_ss res_wcs cap_wcs 125 1.6
    ss_m40c_1v6  mos_ss res_wcs cap_wcs -40 1.6
    ff_m40c_3v6  mos_ff res_bcs cap_bcs -40 3.6
    ff_125c_1v6  mos_ff res_bcs cap_bcs 125 1.6
    ff_125c_3v6  mos_ff res_bcs cap_bcs 125 3.6
}
set crossings {
    ss_m40c_3v6  mos_ss res_wcs cap_wcs -40 3.6
    ss_125c_3v6  mos_ss res_wcs cap_wcs 125 3.6
    tt_27c_1v6   mos_tt res_typ cap_typ  27 1.6
    tt_27c_3v6   mos_tt res_typ cap_typ  27 3.6
    ff_m40c_1v6  mos_ff res_bcs cap_bcs -40 1.6
    ssbcs_m40c_3v6 mos_ss res_bcs cap_bcs -40 3.6
    ffwcs_125c_3v6 mos_ff res_wcs cap_wcs 125 3.6
}
# a configuration's own [[corner]] tables can stand in, with the runs under build/NAME/control
switch -- [lindex $argv 0] {
    "" {}
    crossings {set corners $crossings}
    default {
        set config [lindex $argv 0]
        if {$argc != 1 || ![file isfile $config]} {
            puts stderr "usage: tclsh benches/blocks/control.tcl ?crossings|CONFIG?"
            exit 2
        }
        source [file join $root scripts corners.tcl]
        if {[catch {bench_corners $config} corners]} {
            fail $corners
        }
        set output [file join $root build [file rootname [file tail $config]] control]
    }
}

# limits: figure, lowest, highest, corners it applies to (empty for all)
set limits {
    tran_end_us          44.999  {}    {}
    missing_nets         0       0     {}
    level_failures       0       0     {}
    level_error_pct      {}      10    {}
    pin_response_max_us  {}      1.0   {}
    bias_response_max_us {}      2.0   {}
    headroom_max_v       {}      3.0   {}
    stress_max_v         {}      3.0   {}
    ramp_release_vin_v   {}      0.8   {}
    ramp_end_error_pct   {}      10    {}
    pin_current_max_na   {}      10    {}
    bias_on_ua           0.05    0.6   {}
    bias_off_ua          0.01    {}    {}
    sweep_pub_rises      1       2     {}
    sweep_pub_falls      1       2     {}
    iq_max_ua            {}      4.0   tt_27c_3v3
}
set reported {
    iq_min_ua vl_min_v vl_max_v vf_above_vl_min_v vf_above_vl_max_v
}

# netlist
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set rcfile [file join $kit libs.tech xschem xschemrc]
set spiceinit [file join $kit libs.tech ngspice .spiceinit]
foreach path [list $rcfile $spiceinit $schematic $bench] {
    if {![file exists $path]} {
        fail "missing $path"
    }
}
set ::env(PDK) ihp-sg13g2

# xschem exits 1 without a netlist when HOME has no .xschem folder
file mkdir $output [file join $::env(HOME) .xschem]
set netlist [file join $output control.spice]
file delete $netlist
if {[catch {exec xschem -n -s -q -x --rcfile $rcfile \
        --tcl {set top_is_subckt 1; set undo_type memory} \
        -o $output -N control.spice $schematic 2>@1} message]} {
    fail "xschem failed: $message"
}
if {![file exists $netlist]} {
    fail "xschem wrote no netlist"
}
set text [slurp $netlist]
if {![regexp -line {^\.subckt control (.*)$} $text -> ports] || ![regexp -line {^\.ends} $text]} {
    fail "$netlist holds no complete subcircuit control"
}
set ports [string tolower $ports]
puts "ports: [string toupper $ports]"

# the bench's stress table must list every MOS of the netlist with its own nets
set devices {}
foreach line [split $text \n] {
    if {![regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_hv_[np]mos\s} $line -> name drain gate source]} {
        continue
    }
    set nets {}
    foreach net [list $gate $drain $source] {
        set net [string tolower $net]
        if {$net ni $ports} {
            set net xdut.$net
        }
        lappend nets $net
    }
    dict set devices [string tolower $name] $nets
}
set listed {}
foreach line [split [slurp $bench] \n] {
    if {[regexp {^set table = \((.*)\)\s*$} $line -> words]} {
        lappend listed {*}[lsearch -all -inline -not -exact $words {$table}]
    }
}
if {![dict size $devices] || [llength $listed] % 4} {
    fail "cannot read the devices of $netlist or the stress table of $bench"
}
set table {}
foreach {name gate drain source} $listed {
    dict set table $name [list $gate $drain $source]
}
foreach name [lsort -unique [concat [dict keys $devices] [dict keys $table]]] {
    if {![dict exists $devices $name]} {
        fail "stress table lists $name, which the netlist lacks"
    }
    if {![dict exists $table $name]} {
        fail "stress table lacks $name"
    }
    if {[dict get $devices $name] ne [dict get $table $name]} {
        fail "stress table has $name on [dict get $table $name], netlist on [dict get $devices $name]"
    }
}

# decks
spit [file join $output .spiceinit] "[slurp $spiceinit]\nset num_threads=1\n"
set template [slurp $bench]
set jobs {}
foreach {corner mos res cap temperature supply} $corners {
    set deck $template
    foreach {pattern replacement} [list \
            {(?n)^\.param vdd=\S+$} ".param vdd=$supply" \
            {(?n)^\.temp \S+$} ".temp $temperature" \
            {(?n)^\.lib cornerMOShv\.lib \S+$} ".lib cornerMOShv.lib $mos" \
            {(?n)^\.lib cornerRES\.lib \S+$} ".lib cornerRES.lib $res" \
            {(?n)^\.lib cornerCAP\.lib \S+$} ".lib cornerCAP.lib $cap" \
            {(?n)^\.include build/control/control\.spice$} ".include $netlist"] {
        if {[regsub -all $pattern $deck $replacement deck] != 1} {
            fail "$bench has no single line matching $pattern"
        }
    }
    spit [file join $output $corner.sp] $deck
    lappend jobs $corner
}

# simulations, two at a time
proc launch {corner} {
    global running logs
    set channel [open "|ngspice -b $corner.sp 2>@1" r]
    fconfigure $channel -blocking 0
    dict set logs $corner {}
    fileevent $channel readable [list collect $corner $channel]
    incr running
}

proc collect {corner channel} {
    global running logs status done
    dict append logs $corner [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    dict set status $corner [expr {[catch {close $channel}] ? "exit" : "ok"}]
    incr running -1
    incr done
}

cd $output
set running 0
set done 0
set logs {}
set status {}
set waiting $jobs
while {$done < [llength $jobs]} {
    while {$running < 2 && [llength $waiting]} {
        launch [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
    }
    vwait done
}

# verdicts
set failures 0
set rows {}
foreach corner $jobs {
    set log [dict get $logs $corner]
    spit [file join $output $corner.log] $log
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^([a-z_]+) = (\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    set worst ?
    regexp -line {^stress_worst_device (\S+)} $log -> worst
    set problems {}
    if {[dict get $status $corner] ne "ok"} {
        lappend problems "ngspice exited with an error"
    }
    if {[regexp -line {^Error.*$|aborted|[Tt]imestep too small|fatal} $log match]} {
        lappend problems "log reports: $match"
    }
    foreach {name lowest highest applies} $limits {
        if {[llength $applies] && $corner ni $applies} {
            continue
        }
        if {![dict exists $figures $name]} {
            lappend problems "$name missing"
            continue
        }
        set value [dict get $figures $name]
        if {($lowest ne "" && $value < $lowest) || ($highest ne "" && $value > $highest)} {
            lappend problems "$name = $value outside \[$lowest, $highest\]"
        }
    }
    foreach name $reported {
        if {![dict exists $figures $name]} {
            lappend problems "$name missing"
        }
    }
    set cells {}
    foreach name {vl_min_v vl_max_v headroom_max_v iq_min_ua iq_max_ua stress_max_v bias_on_ua bias_off_ua pin_response_max_us bias_response_max_us} {
        lappend cells [expr {[dict exists $figures $name] ? [format %.3g [dict get $figures $name]] : "-"}]
    }
    set verdict [expr {[llength $problems] ? "FAIL" : "pass"}]
    lappend rows [list $corner {*}$cells $worst $verdict]
    if {[llength $problems]} {
        incr failures
        foreach problem $problems {
            puts "$corner: $problem"
        }
    }
}

set format "%-14s %6s %6s %6s %6s %6s %6s %6s %6s %6s %6s  %-8s %s"
puts [format $format corner vl_min vl_max vin-vl iq_min iq_max stress bias+ bias- t_pin t_bias device verdict]
foreach row $rows {
    puts [format $format {*}$row]
}
puts "volts, uA and us from the schematic xschem/control.sch; logs in [string range $output [string length $root/] end]"
puts [format "%d of %d corners failed, %.1f s" $failures [llength $jobs] [expr {([clock milliseconds] - $started) / 1000.0}]]
exit [expr {$failures > 0}]
