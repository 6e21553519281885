source [file join [file dirname [file normalize [info script]]] measure.tcl]

# passes figures through and adds the worst of the named ones
front_end {
    set source stdin
    if {[lindex $argv 0] eq "--from"} {
        set source [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    lassign $argv output mode
    set names [lrange $argv 2 end]
    if {$output eq "" || ![llength $names]} {
        error "usage: tclsh scripts/worst.tcl \[--from FILE\] OUTPUT max|min NAME \[NAME ...\]"
    }

    if {$source eq "stdin"} {
        set text [read stdin]
    } else {
        set handle [open $source]
        set text [read $handle]
        close $handle
    }
    set lines [split [string trim $text] \n]
    set worst [worst_of $lines $names $mode]
    foreach line $lines {
        lappend ::measure_output $line
    }
    figure $output $worst
}
