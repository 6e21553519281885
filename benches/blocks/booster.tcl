#!/usr/bin/env tclsh

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set bench [file join $root benches blocks booster.sp]
set output [file join $root build booster]
set started [clock milliseconds]

source [file join $root scripts files.tcl]

# corners: name, models, temperature, supply
set corners {
    tt        mos_tt res_typ cap_typ  27 3.3
    slow_hot  mos_ss res_wcs cap_wcs 125 1.6
    slow_cold mos_ss res_wcs cap_wcs -40 1.6
    fast_cold mos_ff res_bcs cap_bcs -40 3.6
    fast_hot  mos_ff res_bcs cap_bcs 125 1.6
}
# a configuration's own [[corner]] tables can stand in, with the runs under build/NAME/booster
if {$argc} {
    set config [lindex $argv 0]
    if {$argc != 1 || ![file isfile $config]} {
        puts stderr "usage: tclsh benches/blocks/booster.tcl ?CONFIG?"
        exit 2
    }
    source [file join $root scripts corners.tcl]
    if {[catch {bench_corners $config} corners]} {
        fail $corners
    }
    set output [file join $root build [file rootname [file tail $config]] booster]
}
set figures {booster_a_standing_ua booster_a_charge_pc v2_travel_mv v2_edge_fraction vout_drop_at_edge_end_mv recovery_mv_per_us}

# kit and netlists
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
foreach path [list $spiceinit $bench] {
    if {![file exists $path]} {
        fail "missing $path"
    }
}
set ::env(PDK) ihp-sg13g2

# includes are relative to the project root, and ngspice runs in build/booster
set template {}
foreach line [split [slurp $bench] \n] {
    if {[regexp {^\.include\s+(\S+)\s*$} $line -> path]} {
        set path [file join $root $path]
        if {![file exists $path]} {
            fail "missing $path, which make netlist writes"
        }
        set line ".include $path"
    }
    lappend template $line
}
set template [join $template \n]

# decks
# The operating point falls back to a 200 us transient, as in signoff/ldo.toml, because the
# 10 us default leaves slow nodes unsettled.
file mkdir $output
spit [file join $output .spiceinit] "[slurp $spiceinit]\nset num_threads=1\noptran 1 1 1 100n 200u 0\n"
set jobs {}
foreach {corner mos res cap temperature supply} $corners {
    set deck $template
    foreach {pattern replacement} [list \
            {(?n)^\.param vdd=\S+$} ".param vdd=$supply" \
            {(?n)^\.temp \S+$} ".temp $temperature" \
            {(?n)^\.lib cornerMOShv\.lib \S+$} ".lib cornerMOShv.lib $mos" \
            {(?n)^\.lib cornerRES\.lib \S+$} ".lib cornerRES.lib $res" \
            {(?n)^\.lib cornerCAP\.lib \S+$} ".lib cornerCAP.lib $cap"] {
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
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    set problems {}
    if {[dict get $status $corner] ne "ok"} {
        lappend problems "ngspice exited with an error"
    }
    if {[regexp -line {^Error.*$|aborted|[Tt]imestep too small|fatal} $log match]} {
        lappend problems "log reports: $match"
    }
    set cells {}
    foreach name $figures {
        if {[dict exists $found $name]} {
            lappend cells [format %.4g [dict get $found $name]]
        } else {
            lappend problems "$name missing"
            lappend cells -
        }
    }
    if {[dict exists $found booster_a_standing_ua] && [dict get $found booster_a_standing_ua] <= 0} {
        lappend problems "booster A carries no standing current"
    }
    set verdict [expr {[llength $problems] ? "FAIL" : "pass"}]
    lappend rows [list $corner {*}$cells $verdict]
    if {[llength $problems]} {
        incr failures
        foreach problem $problems {
            puts "$corner: $problem"
        }
    }
}

set format "%-14s %22s %20s %13s %17s %25s %19s  %s"
puts [format $format corner {*}$figures verdict]
foreach row $rows {
    puts [format $format {*}$row]
}
puts "0 to 20 mA step with 100 ns edges at the 1.2 V setting, from the schematic netlists: booster A's drain current above its standing current integrated from 1.0 to 1.2 us, V2's settled travel, the part of it done by the end of the edge, VOUT's drop there and its rise over the next 200 ns; logs in [string range $output [string length $root/] end]"
puts [format "%d of %d corners failed, %.1f s" $failures [llength $jobs] [expr {([clock milliseconds] - $started) / 1000.0}]]
exit [expr {$failures > 0}]
