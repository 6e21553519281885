#!/usr/bin/env tclsh

# Reads the [[corner]] tables of one configuration, without its includes. Only plain strings and
# numbers are read, and any other key is refused, because the block testbenches can apply nothing else.
proc read_corners {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set corners {}
    set corner {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {\s#.*$|^#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend corners [check_corner $path $corner]
            }
            set inside [expr {$line eq {[[corner]]}}]
            set corner {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key rest]} {
            error "$path:$number: cannot read \"$line\""
        }
        if {$key ni {name process vdd temp res cap hbt}} {
            error "$path:$number: corner key $key is not supported"
        }
        if {![regexp {^(?:"([^"]*)"|(\S+))$} $rest -> text value]} {
            error "$path:$number: cannot read the value of $key"
        }
        if {$text ne ""} {
            set value $text
        } elseif {$key in {name process res cap hbt} || ![string is double -strict $value]} {
            error "$path:$number: $key needs a quoted word or a number as its kind requires"
        }
        if {[dict exists $corner $key]} {
            error "$path:$number: $key given twice"
        }
        dict set corner $key $value
    }
    if {$inside} {
        lappend corners [check_corner $path $corner]
    }
    if {![llength $corners]} {
        error "$path has no \[\[corner\]\] table"
    }
    return $corners
}

# res and cap default to the typical sections, as in signoff's own corners
proc check_corner {path corner} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "$path: a corner lacks $key"
        }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        error "$path: corner [dict get $corner name] has process [dict get $corner process]"
    }
    foreach key {res cap} {
        if {![dict exists $corner $key]} {
            dict set corner $key typ
        } elseif {[dict get $corner $key] ni {wcs bcs}} {
            error "$path: corner [dict get $corner name] has $key [dict get $corner $key]"
        }
    }
    return $corner
}

# block testbench rows: name, MOS section, res section, cap section, temperature, supply
proc bench_corners {path} {
    set rows {}
    foreach corner [read_corners $path] {
        lappend rows [dict get $corner name] mos_[dict get $corner process] \
            res_[dict get $corner res] cap_[dict get $corner cap] \
            [dict get $corner temp] [dict get $corner vdd]
    }
    return $rows
}

# run alone, it prints the corner names with commas between them, for signoff sim --corner
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 1} {
        puts stderr "usage: tclsh scripts/corners.tcl CONFIG"
        exit 2
    }
    if {[catch {read_corners [lindex $argv 0]} corners]} {
        puts stderr "error: $corners"
        exit 1
    }
    set names {}
    foreach corner $corners {
        lappend names [dict get $corner name]
    }
    puts [join $names ,]
}
