#!/usr/bin/env tclsh

set kitMos {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
set kitOther {
    rppd rsil rhigh rparasitic ptap1 ntap1
    cap_cmim cap_rfcmim cparasitic sg13_hv_svaricap
    dantenna dpantenna isolbox dpwdnw ddnwpsub schottky_nbl1
    diodevdd_2kv diodevdd_4kv diodevss_2kv diodevss_4kv nmoscl_2 nmoscl_4
    npn13g2 npn13g2_5t npn13g2l npn13g2l_5t npn13g2v npn13g2v_5t pnpmpa
    bondpad
}

set ignoredCards {
    .param .option .options .opt .temp .tran .op .dc .ac .noise .tf .sens
    .pz .disto .four .save .print .plot .probe .meas .measure .ic .nodeset
    .func .model .csparam .width .title .endl
}

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc require_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $what $path"
    }
    if {[file size $path] == 0} {
        fail "$what $path is empty"
    }
}

proc read_text {path what} {
    require_file $path $what
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        fail "$what $path is empty"
    }
    return $text
}

proc strip_comment {text} {
    set cut [string first ";" $text]
    if {$cut >= 0} {
        set text [string range $text 0 [expr {$cut - 1}]]
    }
    regsub {(^|\s)(\$|//)(\s.*)?$} $text {} text
    return [string trim $text]
}

# deck reading

proc join_lines {path text skipTitle} {
    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        if {$skipTitle && $number == 1} continue
        set raw [string trim $raw]
        if {[string index $raw 0] eq "*"} continue
        set raw [strip_comment $raw]
        if {$raw eq ""} continue
        if {[string index $raw 0] eq "+"} {
            if {![llength $lines]} {
                fail "$path:$number: continuation line with nothing to continue"
            }
            lassign [lindex $lines end] where previous
            lset lines end [list $where "$previous [string range $raw 1 end]"]
            continue
        }
        lappend lines [list "$path:$number" $raw]
    }
    return $lines
}

proc resolve_include {argument parent where} {
    set path [string trim $argument "\"'"]
    if {$path eq ""} {
        fail "$where: include without a file name"
    }
    if {[file pathtype $path] eq "absolute"} {
        set candidates [list $path]
    } else {
        set candidates [list [file join [file dirname $parent] $path] [file join [pwd] $path]]
    }
    foreach candidate $candidates {
        if {[file isfile $candidate] && [file readable $candidate]} {
            return [file normalize $candidate]
        }
    }
    fail "$where: cannot read included file $path"
}

proc deck_lines {path depth} {
    global kitMos kitOther
    if {$depth > 50} {
        fail "includes nested deeper than 50 files at $path"
    }
    set what [expr {$depth ? "included file" : "deck"}]
    set lines [join_lines $path [read_text $path $what] [expr {$depth == 0}]]
    set result {}
    set skip ""
    foreach line $lines {
        lassign $line where text
        lassign [regexp -all -inline {\S+} [string tolower $text]] card name

        # kit device bodies and control blocks
        if {$skip ne ""} {
            if {$card eq $skip} {
                set skip ""
            }
            continue
        }
        if {$card eq ".control"} {
            set skip .endc
            continue
        }
        if {$card eq ".subckt" && ($name in $kitMos || $name in $kitOther)} {
            set skip .ends
            continue
        }

        switch -- $card {
            .include - .inc {
                set argument [string trim [string range $text [string length $card] end]]
                set child [resolve_include $argument $path $where]
                lappend result {*}[deck_lines $child [expr {$depth + 1}]]
            }
            .lib {}
            .end {
                break
            }
            default {
                lappend result $line
            }
        }
    }
    if {$skip ne ""} {
        fail "$path: missing $skip"
    }
    return $result
}

# Braces, quotes and parentheses hold spaces, so an expression such as
# w={2 * unit} stays one word.
proc words {text} {
    regsub -all {\s*=\s*} $text = text
    set result {}
    set word ""
    set depth 0
    set quote ""
    foreach char [split $text ""] {
        if {$quote ne ""} {
            append word $char
            if {$char eq $quote} {
                set quote ""
            }
            continue
        }
        switch -- $char {
            ' - \" {
                set quote $char
            }
            \{ - ( {
                incr depth
            }
            \} - ) {
                incr depth -1
            }
        }
        if {$depth <= 0 && [string is space $char]} {
            if {$word ne ""} {
                lappend result $word
                set word ""
            }
            set depth 0
            continue
        }
        append word $char
    }
    if {$word ne ""} {
        lappend result $word
    }
    return $result
}

proc is_parameter {word} {
    expr {[string first = $word] >= 0 || $word eq "params:"}
}

# circuit structure

proc collect {lines} {
    global ignoredCards subckts bodies globals top
    set subckts [dict create]
    set bodies [dict create]
    set globals {}
    set top {}
    set current ""
    foreach line $lines {
        lassign $line where text
        set text [words [string tolower $text]]
        set card [lindex $text 0]
        if {[string index $card 0] eq "."} {
            switch -- $card {
                .subckt {
                    if {$current ne ""} {
                        fail "$where: nested subcircuit definitions are not supported"
                    }
                    set current [lindex $text 1]
                    if {$current eq ""} {
                        fail "$where: subcircuit without a name"
                    }
                    if {[dict exists $subckts $current]} {
                        fail "$where: subcircuit $current is defined twice"
                    }
                    set ports {}
                    foreach word [lrange $text 2 end] {
                        if {[is_parameter $word]} break
                        lappend ports $word
                    }
                    dict set subckts $current $ports
                    dict set bodies $current {}
                }
                .ends {
                    if {$current eq ""} {
                        fail "$where: .ends outside a subcircuit"
                    }
                    set current ""
                }
                .global {
                    lappend globals {*}[lrange $text 1 end]
                }
                default {
                    if {$card ni $ignoredCards} {
                        fail "$where: unparsed line: [lindex $line 1]"
                    }
                }
            }
            continue
        }
        if {![regexp {^[a-z]} $card]} {
            fail "$where: unparsed line: [lindex $line 1]"
        }
        if {$current eq ""} {
            lappend top [list $where $text]
        } else {
            dict lappend bodies $current [list $where $text]
        }
    }
    if {$current ne ""} {
        fail "subcircuit $current has no .ends"
    }
}

proc node_name {node prefix ports} {
    global globals
    if {$node in {0 gnd}} {
        return 0
    }
    if {$node in $globals} {
        return $node
    }
    if {[dict exists $ports $node]} {
        return [dict get $ports $node]
    }
    return $prefix$node
}

proc add_device {name terminals where prefix ports} {
    global devices
    if {[llength $terminals] != 4} {
        fail "$where: MOS device $name needs four terminals (d g s b)"
    }
    lassign $terminals drain gate source
    lappend devices [list $prefix$name \
        [node_name $drain $prefix $ports] \
        [node_name $gate $prefix $ports] \
        [node_name $source $prefix $ports]]
}

proc flatten {body prefix ports stack} {
    global subckts bodies kitMos kitOther
    foreach line $body {
        lassign $line where text
        set name [lindex $text 0]
        switch -- [string index $name 0] {
            x {
                set head {}
                foreach word [lrange $text 1 end] {
                    if {[is_parameter $word]} break
                    lappend head $word
                }
                if {![llength $head]} {
                    fail "$where: instance $name names no subcircuit"
                }
                set model [lindex $head end]
                set nodes [lrange $head 0 end-1]
                if {$model in $kitMos} {
                    add_device $name $nodes $where $prefix $ports
                } elseif {$model in $kitOther} {
                    continue
                } elseif {$model in $stack} {
                    fail "$where: subcircuit $model contains itself"
                } elseif {[dict exists $subckts $model]} {
                    set formal [dict get $subckts $model]
                    if {[llength $formal] != [llength $nodes]} {
                        fail "$where: instance $name has [llength $nodes] nodes, subcircuit $model has [llength $formal]"
                    }
                    set inner [dict create]
                    foreach port $formal node $nodes {
                        dict set inner $port [node_name $node $prefix $ports]
                    }
                    flatten [dict get $bodies $model] $prefix$name. $inner [linsert $stack end $model]
                } else {
                    fail "$where: subcircuit $model of instance $name is defined nowhere"
                }
            }
            m {
                if {[llength $text] < 6} {
                    fail "$where: MOS device $name needs four terminals and a model"
                }
                add_device $name [lrange $text 1 4] $where $prefix $ports
            }
            n {
                fail "$where: cannot tell whether device $name is a MOS device"
            }
        }
    }
}

# raw file

proc raw_header {handle path} {
    set header [dict create]
    while {[gets $handle line] >= 0} {
        set line [string trim $line]
        if {$line eq ""} continue
        if {$line eq "Variables:"} break
        if {![regexp {^([A-Za-z][A-Za-z. ]*):\s*(.*)$} $line -> key value]} {
            fail "$path: unparsed header line: $line"
        }
        dict set header $key $value
    }
    if {[eof $handle]} {
        fail "$path: no variable list"
    }
    foreach key {{No. Variables} {No. Points} Flags} {
        if {![dict exists $header $key]} {
            fail "$path: header has no $key line"
        }
    }
    set count [dict get $header {No. Variables}]
    set points [dict get $header {No. Points}]
    if {![string is integer -strict $count] || $count < 1 || ![string is integer -strict $points]} {
        fail "$path: bad variable or point count in the header"
    }
    if {[lindex [dict get $header Flags] 0] ne "real"} {
        fail "$path: only real data can be read, flags are [dict get $header Flags]"
    }

    set variables {}
    for {set index 0} {$index < $count} {incr index} {
        if {[gets $handle line] < 0 || ![regexp {^\s*(\d+)\s+(\S+)\s+(\S+)} $line -> number name type] || $number != $index} {
            fail "$path: bad entry $index in the variable list"
        }
        lappend variables [string tolower $name] [string tolower $type]
    }
    while {[gets $handle line] >= 0 && [string trim $line] eq ""} {}
    switch -- [string trim $line] {
        Values: {}
        Binary: {
            fail "$path: binary raw file, write it with filetype=ascii"
        }
        default {
            fail "$path: no Values block after the variable list"
        }
    }
    dict set header variables $variables
    return $header
}

proc measure {path} {
    global devices
    set handle [open $path]
    set header [raw_header $handle $path]
    set count [dict get $header {No. Variables}]
    set points [dict get $header {No. Points}]

    # vector columns
    set columns [dict create]
    set timeColumn -1
    set index 0
    foreach {name type} [dict get $header variables] {
        if {$type eq "time"} {
            set timeColumn $index
        } elseif {$type eq "voltage"} {
            regexp {^v\((.*)\)$} $name -> name
            dict set columns $name $index
        }
        incr index
    }
    if {$timeColumn < 0} {
        fail "$path: no time vector"
    }
    if {$points < 1} {
        fail "$path: transient has no points"
    }
    set width [expr {$count + 1}]
    set timeSlot [expr {$timeColumn + 1}]
    set slots [list $timeSlot]
    set terminals {}
    foreach device $devices {
        set row [list [lindex $device 0]]
        foreach node [lrange $device 1 3] {
            if {$node eq "0"} {
                lappend row $width
            } elseif {[dict exists $columns $node]} {
                lappend row [expr {[dict get $columns $node] + 1}]
            } else {
                fail "$path: node $node of device [lindex $device 0] is not in the raw file"
            }
        }
        lappend slots {*}[lrange $row 1 end]
        lappend terminals $row
    }

    # Values are read in large blocks and parsed as lists, because a
    # line-by-line read of a whole-circuit transient takes minutes. Only
    # characters of numbers may pass into the list, which also keeps out
    # nan and inf.
    set best(gs) -1.0
    set best(gd) -1.0
    set point 0
    set words {}
    set carry ""
    while {$point < $points} {
        set text $carry[read $handle 1048576]
        set last [eof $handle]
        set carry ""
        set cut [string last \n $text]
        if {!$last && $cut >= 0} {
            set carry [string range $text $cut end]
            set text [string range $text 0 $cut-1]
        }
        if {[regexp {\S*[^-+0-9.eE\s]\S*} $text bad]} {
            fail "$path: unexpected text $bad in the values block"
        }
        lappend words {*}$text

        set total [llength $words]
        set at 0
        while {$point < $points && $at + $width <= $total} {
            set row [lrange $words $at [expr {$at + $count}]]
            lappend row 0.0
            incr at $width
            set number [lindex $row 0]
            if {![string is integer -strict $number] || $number != $point} {
                fail "$path: expected point $point, found $number"
            }

            # a malformed number such as 1.2.3 stops expr
            if {[catch {
                set time [expr {double([lindex $row $timeSlot])}]
                foreach terminal $terminals {
                    lassign $terminal name drain gate source
                    set gs [expr {abs([lindex $row $gate] - [lindex $row $source])}]
                    set gd [expr {abs([lindex $row $gate] - [lindex $row $drain])}]
                    if {$gs > $best(gs)} {
                        set best(gs) $gs
                        set where(gs) [list $name $time]
                    }
                    if {$gd > $best(gd)} {
                        set best(gd) $gd
                        set where(gd) [list $name $time]
                    }
                }
            }]} {
                foreach slot $slots {
                    if {![string is double -strict [lindex $row $slot]]} {
                        fail "$path: value [lindex $row $slot] at point $point is not a number"
                    }
                }
                fail "$path: unreadable values at point $point"
            }
            incr point
        }
        set words [lrange $words $at end]
        if {$last} break
    }
    if {$point < $points} {
        fail "$path: values block ends after $point of $points points"
    }
    if {[llength $words] || [string trim $carry[read $handle]] ne ""} {
        fail "$path: data after the last point, only one plot can be read"
    }
    close $handle
    return [list $best(gs) $where(gs) $best(gd) $where(gd)]
}

# main

if {$argc != 2} {
    puts stderr "usage: tclsh scripts/stress.tcl DECK RAW"
    exit 1
}
lassign $argv deck raw
require_file $raw "raw file"

collect [deck_lines [file normalize $deck] 0]
set devices {}
flatten $top "" [dict create] {}
if {![llength $devices]} {
    fail "no MOS device found in $deck"
}

lassign [measure $raw] gateSource gateSourceAt gateDrain gateDrainAt
if {$gateDrain > $gateSource} {
    set worst [list $gateDrain gd {*}$gateDrainAt]
} else {
    set worst [list $gateSource gs {*}$gateSourceAt]
}
lassign $worst stress pair device time

puts [format "max_gate_stress_v = %.4f" $stress]
puts [format "max_gate_source_v = %.4f" $gateSource]
puts [format "max_gate_drain_v = %.4f" $gateDrain]
puts [format "note: worst %s %s at %.6g s" $device $pair $time]
puts "note: [llength $devices] MOS devices checked"
