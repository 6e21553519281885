#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts files.tcl]
source [file join $root scripts steps.tcl]
source [file join $root scripts sweep_tables.tcl]

set usage "usage: tclsh benches/sweeps.tcl load|line MODELS OUT \[--corners LIST\] \[--jobs N\] \[--only PATTERN\]"
set options [dict create --corners [join $corner_order ,] --jobs 3 --only *]
set positional {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    if {[string match --* $argument]} {
        if {![dict exists $options $argument] || $index + 1 >= [llength $argv]} {
            fail "bad option $argument\n$usage"
        }
        dict set options $argument [lindex $argv [incr index]]
    } else {
        lappend positional $argument
    }
}
if {[llength $positional] != 3 || [lindex $positional 0] ni {load line}} {
    fail $usage
}
lassign $positional kind models out
set models [file normalize $models]
set out [file normalize $out]
set corners [split [dict get $options --corners] ,]
set jobs [dict get $options --jobs]
set only [dict get $options --only]
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "--jobs must be a positive whole number"
}

# sweep points
set settings {1.2 1.0}
set load_steps {1 5 10 20}
set load_edges {10 100 1000}
set load_capacitances {0 50 100}
set line_pairs {{1.6 3.6} {1.6 2.4} {3.0 3.6}}
set line_ramps {10000 1000 100}
set line_loads {0 20}

# points also run on the transistors at tt, as step mA, edge ns, load pF and setting V, or as
# low V, high V, ramp ns and load mA
set transistor_load_points {{20 10 0 1.2} {10 100 100 1.2} {20 100 100 1.2} {5 1000 50 1.0}}
set transistor_line_points {{1.6 3.6 1000 0} {1.6 3.6 100 20} {3.0 3.6 10000 0}}

# load edges start at 1 us and 22 us, line ramps at 5 us and 55 us
set load_rise 1e-6
set load_fall 22e-6
set load_stop 43e-6
set line_rise 5e-6
set line_fall 55e-6
set line_stop 105e-6
set settling_band 0.012
set rail_margin 0.5

# what signoff's start-up file gives each of its runs: the kit's compiled devices, the compiled
# model and the [spice] init lines of signoff/ldo.toml, here as pre_osdi in each deck's control block
proc spice_setup {} {
    global root
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set libraries [lsort [glob -nocomplain -directory [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi] *.osdi]]
    if {![llength $libraries]} {
        error "no compiled devices under \$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"
    }
    set config [file join $root signoff ldo.toml]
    set section ""
    set found {}
    foreach line [split [slurp $config] \n] {
        if {[regexp {^\s*\[+([^\]]+)\]+\s*$} $line -> section]} continue
        if {$section eq "spice" && [regexp {^\s*(osdi|init)\s*=\s*\[(.*)\]\s*$} $line -> key list]} {
            dict set found $key [regexp -all -inline {"[^"]*"} $list]
        }
    }
    foreach key {osdi init} {
        if {![dict exists $found $key]} {
            error "$config has no \[spice\] $key list on one line"
        }
    }
    foreach path [dict get $found osdi] {
        set path [file join $root [string trim $path \"]]
        if {![file isfile $path]} {
            error "missing $path (make model builds it)"
        }
        lappend libraries $path
    }
    set lines [lmap path $libraries {string cat "pre_osdi " $path}]
    lappend lines "set num_threads=1" "set numdgt=10"
    foreach line [dict get $found init] {
        lappend lines [string trim $line \"]
    }
    join $lines \n
}

proc regulator {view} {
    if {$view eq "model"} {
        return "xdut vin 0 vref ibias en range vout ldo"
    }
    join {
        "xcore vin 0 vref ibias fb vout v2 vff bvi ga gb vl pdn ldo_core"
        "xoutput vin 0 v2 vff vout pub vl vf pdn gb ga output"
        "xdivider vout 0 fb sel12 sel10 divider"
        "xcontrol vin 0 en range bvi vl vf pdn pub sel12 sel10 control"
    } \n
}

proc seconds {nanoseconds} {
    format %.6g [expr {$nanoseconds * 1e-9}]
}

proc load_point {view corner setting step edge load} {
    dict create view $view corner $corner \
        name [format "step%gma_edge%gns_load%gpf_set%g" $step $edge $load $setting] \
        conditions [dict create setting_v $setting step_ma $step edge_ns $edge cload_pf $load] \
        values [list @step@ [format %g [expr {$step * 1e-3}]] @edge@ [seconds $edge] \
            @cload@ [format %g [expr {$load * 1e-12}]] @vset@ $setting \
            @step_end@ [format %.6g [expr {$::load_rise + $edge * 1e-9}]] \
            @release_end@ [format %.6g [expr {$::load_fall + $edge * 1e-9}]]]
}

proc line_point {view corner low high ramp load} {
    dict create view $view corner $corner \
        name [format "vin%gto%g_ramp%gns_load%gma" $low $high $ramp $load] \
        conditions [dict create low_v $low high_v $high ramp_ns $ramp load_ma $load] \
        values [list @low@ $low @high@ $high @ramp@ [seconds $ramp] @load@ [format %g [expr {$load * 1e-3}]] \
            @rise_end@ [format %.6g [expr {$::line_rise + $ramp * 1e-9}]] \
            @fall_end@ [format %.6g [expr {$::line_fall + $ramp * 1e-9}]]]
}

proc sweep_points {} {
    global kind corners
    set points {}
    foreach corner $corners {
        if {$kind eq "load"} {
            foreach setting $::settings {
                foreach step $::load_steps {
                    foreach edge $::load_edges {
                        foreach load $::load_capacitances {
                            lappend points [load_point model $corner $setting $step $edge $load]
                        }
                    }
                }
            }
        } else {
            foreach pair $::line_pairs {
                foreach ramp $::line_ramps {
                    foreach load $::line_loads {
                        lappend points [line_point model $corner {*}$pair $ramp $load]
                    }
                }
            }
        }
    }
    if {"tt" in $corners} {
        foreach point [set ::transistor_${kind}_points] {
            if {$kind eq "load"} {
                lassign $point step edge load setting
                lappend points [load_point transistors tt $setting $step $edge $load]
            } else {
                lappend points [line_point transistors tt {*}$point]
            }
        }
    }
    set points [lmap point $points {expr {[string match $::only [dict get $point name]] ? $point : [continue]}}]
    if {![llength $points]} {
        error "no point of the $kind sweep matches $::only"
    }
    return $points
}

# paths inside the project are shown from its root
proc shown {text} {
    string map [list $::root/ {}] $text
}

# decks: title, the corner's header, the model and its card or the cells, then the template
proc write_deck {point setup} {
    global root models out kind
    set corner [dict get $point corner]
    set view [dict get $point view]
    set source [file join $models $corner]
    set includes [list [file join $source header.spice]]
    if {$view eq "model"} {
        lappend includes [file join $root spice ldo_model.spice] [file join $source parameters.spice]
    } else {
        lappend includes [file join $source cells.spice]
    }
    foreach path $includes {
        if {![file isfile $path]} {
            error "deck: missing [shown $path]"
        }
    }
    set folder [file join $out $kind $view $corner]
    file mkdir $folder
    set base [file join $folder [dict get $point name]]
    set lines [split [slurp [file join $root benches sweeps $kind.sp]] \n]
    set map [list {*}[dict get $point values] @stop@ [format %g [set ::${kind}_stop]] @regulator@ [regulator $view] @setup@ $setup @record@ $base.txt]
    set text [string map $map [join $lines \n]]
    if {[regexp {@\w+@} $text token]} {
        error "$kind.sp: no value for $token"
    }
    set lines [split $text \n]
    set includes [lmap path $includes {string cat ".include \"" $path "\""}]
    file delete $base.txt $base.log
    spit $base.sp "[lindex $lines 0]\n[join $includes \n]\n[join [lrange $lines 1 end] \n]"
    return $base
}

# simulations, at most JOBS at a time
proc launch {base} {
    global running logs
    set channel [open |[list ngspice -b $base.sp 2>@1] r]
    fconfigure $channel -blocking 0
    dict set logs $base {}
    fileevent $channel readable [list collect $base $channel]
    incr running
}

proc collect {base channel} {
    global running logs exits
    dict append logs $base [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    dict set exits $base [catch {close $channel}]
    spit $base.log [dict get $logs $base]
    incr running -1
}

proc simulate {bases} {
    global running jobs
    set running 0
    set queue $bases
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            launch [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait running
    }
}

proc run_problem {base} {
    global exits logs
    if {[regexp -line {[Tt]imestep too small.*$|^\s*(Error|ERROR|Fatal|FATAL)\b.*$|simulation\(s\) aborted|no such vector|Unable to open.*$} \
            [dict get $logs $base] match]} {
        return "simulation: [string map {{;} ,} [string trim [regsub {^doAnalyses: } $match {}]]]"
    }
    if {[dict get $exits $base]} {
        return "simulation: ngspice exited with an error"
    }
    return ""
}

proc require_stop {times stop} {
    if {[lindex $times end] < $stop * (1 - 1e-9)} {
        error [format "the record stops at %g us, short of %g us" [expr {[lindex $times end] * 1e6}] [expr {$stop * 1e6}]]
    }
}

set figure_names(load) {undershoot_mv {} overshoot_mv {} rise_settling_us {} fall_settling_us {}}
set figure_names(line) {rise_deviation_mv {} fall_deviation_mv {}}

# figures of one run, each on its own so that one that cannot be taken leaves the others
proc measure {base} {
    global kind
    set figures $::figure_names($kind)
    set problems {}
    if {[catch {read_record $base.txt output supply} record]} {
        return [list $figures [list "record: [shown $record]"]]
    }
    lassign $record times values supplies
    set index [rail_exit $values $supplies $::rail_margin]
    if {$index ne ""} {
        lappend problems [format "simulation: VOUT is %.4g V at %g us, more than %g V outside ground and VIN, so the record ends there" \
            [lindex $values $index] [expr {[lindex $times $index] * 1e6}] $::rail_margin]
        set times [lrange $times 0 $index-1]
        set values [lrange $values 0 $index-1]
        if {[llength $times] < 2} {
            return [list $figures $problems]
        }
    }
    if {$kind eq "load"} {
        set steps {
            undershoot_mv {require_stop $times $::load_fall; expr {[load_undershoot $times $values $::load_rise $::load_fall] * 1e3}}
            rise_settling_us {require_stop $times $::load_fall; expr {[edge_settling $times $values $::load_rise $::load_fall $::settling_band] * 1e6}}
            overshoot_mv {require_stop $times $::load_stop; expr {[load_overshoot $times $values $::load_fall] * 1e3}}
            fall_settling_us {require_stop $times $::load_stop; expr {[edge_settling $times $values $::load_fall {} $::settling_band] * 1e6}}
        }
    } else {
        set steps {
            rise_deviation_mv {require_stop $times $::line_fall; expr {[line_step_deviation $times $values $::line_rise $::line_fall] * 1e3}}
            fall_deviation_mv {require_stop $times $::line_stop; expr {[line_step_deviation $times $values $::line_fall $::line_stop] * 1e3}}
        }
    }
    foreach {name script} $steps {
        if {[catch $script result]} {
            lappend problems "[string map {_ " "} [regsub {_[a-z]+$} $name {}]]: $result"
        } else {
            dict set figures $name $result
        }
    }
    list $figures $problems
}

if {[catch {spice_setup} setup]} {
    fail $setup
}
if {[catch {sweep_points} points]} {
    fail $points
}
set bases {}
set prepared {}
foreach point $points {
    if {[catch {write_deck $point $setup} result]} {
        lappend prepared [list $point "" $result]
    } else {
        lappend prepared [list $point $result ""]
        lappend bases $result
    }
}
set exits {}
set logs {}
simulate $bases

set rows {}
set failures 0
foreach entry $prepared {
    lassign $entry point base problem
    set row [dict create view [dict get $point view] corner [dict get $point corner] {*}[dict get $point conditions]]
    if {$problem eq ""} {
        # a run that stopped early still gives the figures its record covers
        lassign [measure $base] figures problems
        set problem [run_problem $base]
        if {$problem ne ""} {
            set problems [linsert $problems 0 $problem]
        }
    } else {
        set figures $::figure_names($kind)
        set problems [list $problem]
    }
    foreach {name value} $figures {
        dict set row $name [expr {$value eq "" ? "" : [format %.5g $value]}]
    }
    if {$kind eq "load"} {
        set row [dict merge $row [load_checks $row]]
    }
    if {[llength $problems]} {
        incr failures
        dict set row status "failed: [join $problems {; }]"
        puts "failed: [dict get $point view] [dict get $point corner] [dict get $point name]: [join $problems {; }]"
    } else {
        dict set row status ok
    }
    lappend rows $row
}
set csv [file join $out $kind.csv]
write_csv $csv [set ${kind}_columns] $rows
puts "[llength $rows] runs, $failures failed, figures in $csv"
if {$failures} {
    fail "$failures of [llength $rows] runs failed, recorded in $csv"
}
