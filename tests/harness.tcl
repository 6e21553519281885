# harness of the tests: cases, expected errors, a scratch folder, and scripts run as commands

proc case {name body} {
    if {[catch {uplevel 1 $body} reason]} {
        puts "fail $name: [string map {\n " "} $reason]"
    } else {
        puts "pass $name"
    }
}

# a body that must fail with a message holding fragment
proc fails {fragment body} {
    if {![catch {uplevel 1 $body} reason]} {
        error "no error, expected one with \"$fragment\""
    }
    if {[string first $fragment $reason] < 0} {
        error "error \"$reason\" lacks \"$fragment\""
    }
}

# a fresh folder for one test file's files, under TMPDIR where that is a folder
proc scratch_folder {name} {
    global env
    set base /tmp
    if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
        set base $env(TMPDIR)
    }
    set folder [file join $base $name-test-[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# a file in ::scratch with the given text
proc write {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc run_command {command} {
    set errors [file join $::scratch stderr.txt]
    set pipe [open |[concat $command [list 2> $errors]]]
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    set handle [open $errors]
    set error_text [read $handle]
    close $handle
    dict create status $status output $output errors $error_text
}

proc run_script {path args} {
    run_command [list [info nameofexecutable] $path {*}$args]
}

proc figures {result} {
    if {[dict get $result status] != 0} {
        error "exit [dict get $result status]: [string trim [dict get $result errors]]"
    }
    if {[string trim [dict get $result errors]] ne ""} {
        error "stderr: [string trim [dict get $result errors]]"
    }
    parse_figures [dict get $result output]
}

# name = value lines of a script's output; notes and blank lines pass, anything else fails
proc parse_figures {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]} {
            if {[dict exists $found $name]} {
                error "$name printed twice"
            }
            dict set found $name $value
        } elseif {$line ne "" && ![string match "note: *" $line]} {
            error "unexpected line: $line"
        }
    }
    return $found
}

proc expect_names {found names} {
    if {[lsort [dict keys $found]] ne [lsort $names]} {
        error "figures [dict keys $found], expected $names"
    }
}

proc expect_near {found name expected tolerance} {
    if {![dict exists $found $name]} {
        error "no figure $name"
    }
    set value [dict get $found $name]
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        error "$name = $value, expected $expected +- $tolerance"
    }
}

proc expect_failure {result fragment} {
    if {[dict get $result status] != 1} {
        error "exit status [dict get $result status], expected 1"
    }
    foreach line [split [dict get $result output] \n] {
        if {[regexp {^\s*[A-Za-z_]\w*\s*=} $line]} {
            error "printed a figure on failure: $line"
        }
    }
    set errors [string trim [dict get $result errors]]
    if {![string match "error: *" $errors]} {
        error "stderr does not start with error: $errors"
    }
    if {[string first $fragment $errors] < 0} {
        error "stderr lacks \"$fragment\": $errors"
    }
}
