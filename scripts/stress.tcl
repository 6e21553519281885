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

# The SG13G2 Process Specification (Rev. 1.2, sections 2.4 HV-NMOS and 2.5 HV-PMOS) rates VGS
# at 3.3 V only for L of at least 0.6 um (NMOS) and 0.5 um (PMOS). The project holds a shorter
# hv device to 3.0 V from gate to source and from gate to drain.
set ratedLength {sg13_hv_nmos 0.6e-6 sg13_hv_pmos 0.5e-6}
set shortLimit 3.0

# A channel formed at either end holds the surface between the source and drain potentials, so
# the oxide sees no more than gate to source or gate to drain. Gate to bulk therefore counts only
# while the channel is formed at neither end. 1.0 V lies above the hv threshold at every corner.
set inversion 1.0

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

# a SPICE number with an optional scale factor, as in l=0.45u or l=4.5e-7
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpf])?[a-z]*$} $text -> number scale]} {
        return ""
    }
    set value [scan $number %g]
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales $scale]}]
    }
    return $value
}

proc add_device {name terminals model parameters where prefix ports} {
    global devices ratedLength
    if {[llength $terminals] != 4} {
        fail "$where: MOS device $name needs four terminals (d g s b)"
    }

    # length, for the rating of short devices
    set rated ""
    set length ""
    if {[dict exists $ratedLength $model]} {
        set rated [dict get $ratedLength $model]
        set text ""
        foreach parameter $parameters {
            if {[regexp {^l=(.*)$} $parameter -> text]} {
                set length [spice_number $text]
            }
        }
        if {$text eq ""} {
            fail "$where: MOS device $name gives no length (l=)"
        }
        if {$length eq "" || $length <= 0} {
            fail "$where: cannot read the length l=$text of MOS device $name"
        }
    }

    set nodes {}
    foreach node $terminals {
        lappend nodes [node_name $node $prefix $ports]
    }
    set polarity [expr {[string match *pmos $model] ? -1 : 1}]
    lappend devices [list $prefix$name {*}$nodes $polarity $rated $length]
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
                    add_device $name $nodes $model [lrange $text [llength $head]+1 end] $where $prefix $ports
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
                set model [lindex $text 5]
                if {$model ni $kitMos} {
                    fail "$where: MOS device $name has model $model, whose rating is unknown"
                }
                add_device $name [lrange $text 1 4] $model [lrange $text 6 end] $where $prefix $ports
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
    global devices inversion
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
        lassign $device name drain gate source bulk polarity rated length
        set row [list $name]
        foreach node [list $drain $gate $source $bulk] {
            if {$node eq "0"} {
                lappend row $width
            } elseif {[dict exists $columns $node]} {
                lappend row [expr {[dict get $columns $node] + 1}]
            } else {
                fail "$path: node $node of device $name is not in the raw file"
            }
        }
        lappend slots {*}[lrange $row 1 end]
        lappend row [expr {$rated ne "" && $length < $rated * (1 - 1e-9)}] $polarity
        lappend terminals $row
    }

    # Values are read in large blocks and parsed as lists, because a
    # line-by-line read of a whole-circuit transient takes minutes. Only
    # characters of numbers may pass into the list, which also keeps out
    # nan and inf.
    set best(gs) -1.0
    set best(gd) -1.0
    set best(gb) -1.0
    set shortest [dict create]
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
                    lassign $terminal name drain gate source bulk short polarity
                    set vg [lindex $row $gate]
                    set overSource [expr {$polarity * ($vg - [lindex $row $source])}]
                    set overDrain [expr {$polarity * ($vg - [lindex $row $drain])}]
                    set gs [expr {abs($overSource)}]
                    set gd [expr {abs($overDrain)}]
                    set gb 0.0
                    if {$overSource <= $inversion && $overDrain <= $inversion} {
                        set gb [expr {abs($vg - [lindex $row $bulk])}]
                    }
                    foreach pair {gs gd gb} {
                        if {[set $pair] > $best($pair)} {
                            set best($pair) [set $pair]
                            set where($pair) [list $name $time]
                        }
                    }
                    if {$short} {
                        set pair [expr {$gd > $gs ? "gd" : "gs"}]
                        set stress [set $pair]
                        if {![dict exists $shortest $name] || $stress > [lindex [dict get $shortest $name] 0]} {
                            dict set shortest $name [list $stress $pair $time]
                        }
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
    return [list [array get best] [array get where] $shortest]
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

lassign [measure $raw] best where shortest
set stress -1.0
foreach pair {gs gd gb} {
    if {[dict get $best $pair] > $stress} {
        set stress [dict get $best $pair]
        set worstPair $pair
    }
}
lassign [dict get $where $worstPair] device time

# short devices over their limit, the worst first
set lengths [dict create]
foreach entry $devices {
    dict set lengths [lindex $entry 0] [lindex $entry end]
}
set short {}
dict for {name record} $shortest {
    lappend short [list $name {*}$record]
}
set short [lsort -real -decreasing -index 1 $short]
set over {}
foreach entry $short {
    if {[lindex $entry 1] > $shortLimit} {
        lappend over $entry
    }
}

puts [format "max_gate_stress_v = %.4f" $stress]
puts [format "max_gate_source_v = %.4f" [dict get $best gs]]
puts [format "max_gate_drain_v = %.4f" [dict get $best gd]]
puts [format "max_gate_bulk_v = %.4f" [dict get $best gb]]
puts "short_gate_over_3v_count = [llength $over]"
puts [format "note: worst %s %s at %.6g s" $device $worstPair $time]
if {[llength $short]} {
    lassign [lindex $short 0] name value pair time
    set verdict [expr {[llength $over] ? "above" : "within"}]
    puts [format "note: worst short device %s %s %.4f V at %.6g s, L = %.3g um, %s %.1f V" \
        $name $pair $value $time [expr {[dict get $lengths $name] * 1e6}] $verdict $shortLimit]
}
puts "note: [llength $devices] MOS devices checked, [llength $short] of them shorter than their rated length"
