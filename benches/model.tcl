#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts files.tcl]
source [file join $root scripts extract.tcl]
set templates [file join $root benches model]

foreach name {HEADER NETLIST DIR VDD CORNER} {
    if {![info exists ::env(SIGNOFF_$name)]} {
        fail "SIGNOFF_$name is not set; run this bench through signoff"
    }
}
set folder $::env(SIGNOFF_DIR)
set vdd [parse_positive $::env(SIGNOFF_VDD) "supply"]
foreach path [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) [file join $root spice ldo_model.spice] \
        {*}[lmap block {bias pulldown release} {file join $root build netlist $block.spice}]] {
    if {![file isfile $path]} {
        fail "missing $path"
    }
}

# decks: title, then the corner's header and the cells, then the template with its values
proc deck {name values {cells 1}} {
    global templates folder root
    set lines [split [slurp [file join $templates $name.sp]] \n]
    set body [string map $values [join [lrange $lines 1 end] \n]]
    if {[regexp {@\w+@} $body token]} {
        error "$name.sp: no value for $token"
    }
    set includes [list ".include \"$::env(SIGNOFF_HEADER)\""]
    if {$cells eq "blocks"} {
        # the fast paths alone, from their schematics, since an extracted core is one flat cell
        foreach block {bias pulldown release} {
            lappend includes ".include \"[file join $root build netlist $block.spice]\""
        }
    } elseif {$cells} {
        lappend includes ".include \"$::env(SIGNOFF_NETLIST)\""
    } else {
        lappend includes ".include \"[file join $root spice ldo_model.spice]\"" ".include \"[file join $folder parameters.spice]\""
    }
    spit [file join $folder $name.sp] "[lindex $lines 0]\n[join $includes \n]\n$body"
}

# simulations, at most two at a time; a job is a deck name
proc launch {name} {
    global running logs folder
    set channel [open "|ngspice -b $name.sp 2>@1" r]
    fconfigure $channel -blocking 0
    dict set logs $name {}
    fileevent $channel readable [list collect $name $channel]
    incr running
}

proc collect {name channel} {
    global running logs status finished
    dict append logs $name [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    dict set status $name [expr {[catch {close $channel}] ? "exit" : "ok"}]
    incr running -1
    lappend finished $name
}

# runs the jobs, each once its prerequisites are done, and returns the values each printed
proc simulate {jobs} {
    global running logs status finished folder
    set running 0
    set finished {}
    set waiting $jobs
    set done {}
    set started [pwd]
    cd $folder
    while {[llength $done] < [llength $jobs] / 2} {
        foreach {name after} $waiting {
            if {$running >= 2} break
            if {[llength [lmap need $after {expr {$need in $done ? [continue] : $need}}]]} continue
            set index [lsearch -exact $waiting $name]
            set waiting [lreplace $waiting $index $index+1]
            if {[info exists ::before($name)]} {
                if {[catch {uplevel #0 $::before($name)} message]} {
                    cd $started
                    error "$name: $message"
                }
            }
            launch $name
        }
        if {![llength $finished]} {
            vwait finished
        }
        set name [lindex $finished 0]
        set finished [lrange $finished 1 end]
        lappend done $name
        spit [file join $folder $name.log] [dict get $logs $name]
        check $name
    }
    cd $started
}

proc check {name} {
    global logs status values
    set log [dict get $logs $name]
    if {[dict get $status $name] ne "ok"} {
        error "ngspice failed on $name.sp (see $name.log)"
    }
    if {[regexp -line {^\s*(Error|ERROR|Fatal).*$|simulation\(s\) aborted|[Tt]imestep too small|no such vector|measure.*failed!?$} $log match]} {
        error "$name.log reports: [string trim $match]"
    }
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> key value]} {
            dict set values $key [parse_number $value "$name: $key"]
        }
    }
}

proc value {name} {
    global values
    if {![dict exists $values $name]} {
        error "no value $name was printed"
    }
    dict get $values $name
}

# one figure of a measurement script of the project
proc script_figure {script name args} {
    if {[catch {exec [info nameofexecutable] [file join $::root scripts $script] {*}$args 2>@1} output]} {
        error "$script: [string trim $output]"
    }
    if {![regexp -line "^$name = (\\S+)\$" $output -> number]} {
        error "$script printed no $name"
    }
    parse_number $number "$script $name"
}

set values {}
front_end {
    # cm and ct as drawn
    set devices {}
    foreach {prefix from node} {xcm V1 cmref xct SA ctref} {
        set found 0
        foreach line [split [slurp [file join $root spice ldo_core.spice]] \n] {
            if {[regexp -nocase "^($prefix\\d+)\\s+$from\\s+VOUT\\s+cap_cmim\\s+(.*)\$" $line -> instance geometry]} {
                lappend devices "${instance}ref $node 0 cap_cmim $geometry"
                incr found
            }
        }
        if {!$found} {
            error "spice/ldo_core.spice has no $prefix device from $from to VOUT"
        }
    }

    # operating point, then the blocks at it, while the transistors take the step
    deck operating {}
    deck transistor {}
    set ::before(blocks) {
        set map [list @vdd@ $vdd @reference_devices@ [join $devices \n]]
        foreach name {vout_q v2_q vff_q fb_q ga_q gb_q} {
            lappend map @$name@ [value $name]
        }
        set ::operating $map
        lappend map @fb_low@ [expr {[value fb_q] - 0.02}] @fb_high@ [expr {[value fb_q] + 0.02}] \
            @v2_low@ [expr {max(0.0, $vdd - 1.8)}] @drain_low@ [expr {[value vout_q] - 0.3}]
        deck blocks $map
    }
    set ::before(paths) {
        deck paths $::operating blocks
    }
    set ::before(steps) {
        deck steps [list {*}$::operating @ga_step@ [expr {[value ga_q] + 0.3}] \
            @vout_drop@ [expr {[value vout_q] - 0.3}] \
            @fb_down@ [expr {[value fb_q] - 0.2}] @fb_up@ [expr {[value fb_q] + 0.2}]]
    }
    simulate {operating {} transistor {} blocks operating steps operating paths operating}

    set parameters [derive_parameters $folder $vdd $values]
    set card [list ".model ldo_va ldo_model"]
    foreach {name number} [dict get $parameters model] {
        lappend card "+ $name=[format %.6g $number]"
    }
    spit [file join $folder parameters.spice] "[join $card \n]\n"

    # the model on the same step, and its loop gain at both settings
    deck step {} 0
    set loop [slurp [file join $templates loop.sp]]
    foreach setting {1.2 1.0} {
        set name loop[string map {. {}} $setting]
        set text [regsub {(?n)^\.param vset=\S+$} $loop ".param vset=$setting"]
        set text [string map [list loop.txt $name.txt] $text]
        set lines [split $text \n]
        spit [file join $folder $name.sp] "[lindex $lines 0]\n.include \"$::env(SIGNOFF_HEADER)\"\n.include \"[file join $folder parameters.spice]\"\n[join [lrange $lines 1 end] \n]"
    }
    simulate {step {} loop12 {} loop10 {}}

    set model_undershoot [value undershoot_mv]
    set transistor_undershoot [value transistor_undershoot_mv]
    if {$transistor_undershoot <= 0} {
        error "the transistors show no undershoot ($transistor_undershoot mV)"
    }
    set settling 0
    foreach {start end} {1e-6 22e-6 22e-6 {}} {
        set arguments [list [file join $folder step.txt] output $start 0.012]
        if {$end ne ""} {
            lappend arguments --end $end
        }
        set settling [expr {max($settling, [script_figure settle.tcl settling_s {*}$arguments])}]
    }
    set margin [script_figure loopgain.tcl phase_margin_deg [file join $folder loop12.txt] [file join $folder loop10.txt]]

    figure undershoot_error_pct [expr {100 * abs($model_undershoot - $transistor_undershoot) / $transistor_undershoot}]
    figure undershoot_mv $model_undershoot
    figure transistor_undershoot_mv $transistor_undershoot
    figure settling_us [expr {$settling * 1e6}]
    figure phase_margin_deg $margin
    foreach {name number} [dict get $parameters figures] {
        figure $name $number
    }
}
