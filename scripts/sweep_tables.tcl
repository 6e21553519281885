source [file join [file dirname [file normalize [info script]]] measure.tcl]

set load_columns {view corner setting_v step_ma edge_ns cload_pf undershoot_mv overshoot_mv
    rise_settling_us fall_settling_us undershoot_check settling_check status}
set line_columns {view corner low_v high_v ramp_ns load_ma rise_deviation_mv fall_deviation_mv status}
set corner_order {tt slow_hot slow_cold fast_cold fast_hot}
set views {model transistors}

# the specification's load step and its limits
set specification_step {step_ma 20 edge_ns 100 cload_pf 100}
set undershoot_limit_mv 150
set settling_limit_us 3

# csv

proc csv_line {fields} {
    join [lmap field $fields {
        expr {[regexp {[",\n]} $field] ? "\"[string map {\" \"\"} $field]\"" : $field}
    }] ,
}

proc csv_fields {line number} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set character [string index $line $index]
        if {$quoted} {
            if {$character eq "\"" && [string index $line $index+1] eq "\""} {
                append field \"
                incr index
            } elseif {$character eq "\""} {
                set quoted 0
            } else {
                append field $character
            }
        } elseif {$character eq "\"" && $field eq ""} {
            set quoted 1
        } elseif {$character eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $character
        }
    }
    if {$quoted} {
        error "line $number has an unterminated quote"
    }
    lappend fields $field
}

proc write_csv {path columns rows} {
    set lines [list [csv_line $columns]]
    foreach row $rows {
        lappend lines [csv_line [lmap column $columns {dict get $row $column}]]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# rows as dicts; every figure is a number or empty, every condition a number
proc read_csv {path columns} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    if {[lindex $lines 0] ne [csv_line $columns]} {
        error "$path: the header is not [csv_line $columns]"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv_fields $line $number} fields]} {
            error "$path: $fields"
        }
        if {[llength $fields] != [llength $columns]} {
            error "$path: line $number has [llength $fields] fields for [llength $columns] columns"
        }
        set row {}
        foreach column $columns field $fields {
            if {[string match *_check $column] || $column in {view corner status}} {
                dict set row $column $field
            } elseif {$field eq "" && ([string match *_mv $column] || [string match *_us $column])} {
                dict set row $column ""
            } else {
                dict set row $column [parse_number $field "$path: line $number $column"]
            }
        }
        if {[dict get $row view] ni $::views} {
            error "$path: line $number has view \"[dict get $row view]\""
        }
        if {[dict get $row status] ne "ok" && ![string match "failed: *" [dict get $row status]]} {
            error "$path: line $number has status \"[dict get $row status]\""
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$path: no rows"
    }
    return $rows
}

# marks against the specification

proc at_specification_step {row} {
    foreach {name value} $::specification_step {
        if {[dict get $row $name] != $value} {
            return 0
        }
    }
    return 1
}

# the longer settling of both edges, empty when either is missing
proc settling {row} {
    set rise [dict get $row rise_settling_us]
    set fall [dict get $row fall_settling_us]
    expr {$rise eq "" || $fall eq "" ? "" : max($rise, $fall)}
}

proc limit_mark {value limit} {
    expr {$value eq "" ? "failed" : ($value <= $limit ? "met" : "missed")}
}

proc load_checks {row} {
    if {![at_specification_step $row]} {
        return {undershoot_check {} settling_check {}}
    }
    dict create \
        undershoot_check [limit_mark [dict get $row undershoot_mv] $::undershoot_limit_mv] \
        settling_check [limit_mark [settling $row] $::settling_limit_us]
}

# worst of a group

# the row whose figure is largest, by magnitude where asked, and how many rows have no figure
proc worst_row {rows figure {magnitude 0}} {
    set worst {}
    set missing 0
    foreach row $rows {
        set value [{*}$figure $row]
        if {$value eq ""} {
            incr missing
            continue
        }
        set size [expr {$magnitude ? abs($value) : $value}]
        if {![llength $worst] || $size > $largest} {
            set worst $row
            set largest $size
        }
    }
    list $worst $missing
}

proc column {name row} {
    dict get $row $name
}

proc select {rows conditions} {
    lmap row $rows {
        foreach {name value} $conditions {
            if {[dict get $row $name] ne $value && !([string is double -strict $value] && [dict get $row $name] == $value)} {
                set row ""
                break
            }
        }
        if {$row eq ""} continue
        set row
    }
}

proc worst_cell {rows figure format where {magnitude 0}} {
    if {![llength $rows]} {
        return "not run"
    }
    lassign [worst_row $rows $figure $magnitude] worst missing
    if {![llength $worst]} {
        return "failed"
    }
    set text "[format $format [{*}$figure $worst]] ([{*}$where $worst])"
    if {$missing} {
        append text ", $missing failed"
    }
    return $text
}

# text

proc duration {nanoseconds} {
    expr {$nanoseconds >= 1000 ? "[format %g [expr {$nanoseconds / 1000.0}]] us" : "[format %g $nanoseconds] ns"}
}

proc figure_text {value format} {
    if {$value eq ""} {
        return failed
    }
    format $format $value
}

# the figure of the first matching model run
proc model_text {match figure format} {
    if {![llength $match]} {
        return "not run"
    }
    figure_text [{*}$figure [lindex $match 0]] $format
}

proc list_table {title header rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" ""]
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach cell $row {
            lappend lines "   [expr {$first ? "*" : " "}] - $cell"
            set first 0
        }
    }
    join $lines \n
}

proc section {title} {
    return "$title\n[string repeat ~ [string length $title]]"
}

proc corner_rank {row} {
    lsearch -exact $::corner_order [dict get $row corner]
}

# failed runs whose reasons differ only in numbers, node names and the corner share a row
proc failure_key {row} {
    set reason [regsub -all {[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?} [dict get $row status] #]
    set reason [regsub -all {"[^"]*"} $reason {"#"}]
    list [dict get $row view] [regsub -all "\\m[dict get $row corner]\\M" $reason CORNER]
}

proc value_list {values} {
    if {[llength $values] < 2} {
        return [join $values]
    }
    return "[join [lrange $values 0 end-1] {, }] and [lindex $values end]"
}

# COLUMNS holds header, column and format of each condition
proc failure_table {rows columns command} {
    set groups {}
    foreach row $rows {
        if {[dict get $row status] ne "ok"} {
            dict lappend groups [failure_key $row] $row
        }
    }
    if {![dict size $groups]} {
        return "Every run of ``$command`` finished and every figure was measured."
    }
    set table {}
    dict for {key group} $groups {
        set cells [list [dict get [lindex $group 0] view] [llength $group]]
        foreach {header column format} $columns {
            set values [lsort -unique [lmap row $group {dict get $row $column}]]
            if {$column eq "corner"} {
                set values [lmap corner $::corner_order {expr {$corner in $values ? $corner : [continue]}}]
            } else {
                set values [lmap value [lsort -real $values] {{*}$format $value}]
            }
            lappend cells [value_list $values]
        }
        lappend cells [string range [dict get [lindex $group 0] status] 8 end]
        lappend table $cells
    }
    set header [concat {view runs} [lmap {header column format} $columns {set header}] {{reason, first run}}]
    return "These runs of ``$command`` crashed or left a figure unmeasured, grouped where the reasons differ only in their numbers, node names and corner. The figures that they did give stand in the tables above, and each run is listed with its reason in the CSV file that the tables are made from.\n\n[list_table "Failed runs" $header $table]"
}

# load steps

proc load_where {row} {
    format "%s, %.1f V" [dict get $row corner] [dict get $row setting_v]
}

proc load_conditions {row} {
    format "%g mA, %s, %g pF, %.1f V" [dict get $row step_ma] [duration [dict get $row edge_ns]] \
        [dict get $row cload_pf] [dict get $row setting_v]
}

proc load_document {rows command source} {
    set model [select $rows {view model}]
    set parts [list ".. generated by $command: $source, do not edit"]

    # specification step, per corner
    set table {}
    set step [select $model $::specification_step]
    foreach row [lsort -command {apply {{a b} {
        expr {[corner_rank $a] - [corner_rank $b] ? [corner_rank $a] - [corner_rank $b] : ([dict get $a setting_v] < [dict get $b setting_v]) - ([dict get $a setting_v] > [dict get $b setting_v])}
    }}} $step] {
        set checks [load_checks $row]
        lappend table [list [dict get $row corner] [format %.1f [dict get $row setting_v]] \
            [figure_text [dict get $row undershoot_mv] %.1f] [dict get $checks undershoot_check] \
            [figure_text [dict get $row overshoot_mv] %.1f] \
            [figure_text [dict get $row rise_settling_us] %.2f] [figure_text [dict get $row fall_settling_us] %.2f] \
            [dict get $checks settling_check]]
    }
    lappend parts [section "Specification step"] \
        "The model was run on the specification's load step (0 to 20 mA in 100 ns into 100 pF) at each corner and setting, each corner with its own parameters, by ``$command``. The undershoot is held to the specification's $::undershoot_limit_mv mV and the settling after each edge to its $::settling_limit_us us." \
        [list_table "Model on the specification step" \
            {corner {setting (V)} {undershoot (mV)} {limit 150 mV} {overshoot (mV)} {settling, step (us)} {settling, release (us)} {limit 3 us}} $table]

    # worst over corners and settings
    lappend parts [section "Worst over the corners"] \
        "Each cell holds the model's largest figure over the five corners and both settings at one step, edge and load capacitance, with the corner and setting where it occurs (``$command``). Only the cells at 20 mA, 100 ns and 100 pF are taken under the specification's conditions, and they carry its mark. Settling is the longer of the two edges."
    set loads [lsort -real -unique [lmap row $model {dict get $row cload_pf}]]
    foreach {title figure format limit} [list \
        "Model undershoot (mV)" {column undershoot_mv} %.1f $::undershoot_limit_mv \
        "Model overshoot (mV)" {column overshoot_mv} %.1f "" \
        "Model settling (us)" settling %.2f $::settling_limit_us] {
        set table {}
        foreach step [lsort -real -unique [lmap row $model {dict get $row step_ma}]] {
            foreach edge [lsort -real -unique [lmap row $model {dict get $row edge_ns}]] {
                set cells [list [format %g $step] [duration $edge]]
                foreach load $loads {
                    set group [select $model [list step_ma $step edge_ns $edge cload_pf $load]]
                    set cell [worst_cell $group $figure $format load_where]
                    if {$limit ne "" && [at_specification_step [dict create step_ma $step edge_ns $edge cload_pf $load]]} {
                        set worst [lindex [worst_row $group $figure] 0]
                        set value [expr {[llength $worst] ? [{*}$figure $worst] : ""}]
                        append cell ", limit $limit [limit_mark $value $limit]"
                    }
                    lappend cells $cell
                }
                lappend table $cells
            }
        }
        lappend parts [list_table $title [concat {{step (mA)} edge} [lmap load $loads {format "%g pF" $load}]] $table]
    }

    # transistor points at tt
    set table {}
    foreach row [select $rows {view transistors}] {
        set match [select $model [list corner [dict get $row corner] setting_v [dict get $row setting_v] \
            step_ma [dict get $row step_ma] edge_ns [dict get $row edge_ns] cload_pf [dict get $row cload_pf]]]
        set cells [list [load_conditions $row]]
        foreach {figure format} {{column undershoot_mv} %.1f {column overshoot_mv} %.1f settling %.2f} {
            lappend cells [model_text $match $figure $format] \
                [figure_text [{*}$figure $row] $format]
        }
        lappend table $cells
    }
    lappend parts [section "Model against transistors"] \
        "At tt ``$command`` also runs a few points of the sweep on transistors, which are extracted-core runs: the extracted ldo_core with the output, divider and control schematics, from the cells of the model bench's run. Settling is the longer of the two edges." \
        [list_table "Model and extracted-core transistors at tt" \
            {{step, edge, load, setting} {undershoot, model (mV)} {undershoot, transistors (mV)}
                {overshoot, model (mV)} {overshoot, transistors (mV)} {settling, model (us)} {settling, transistors (us)}} $table]

    lappend parts [section "Failed runs"] [failure_table $rows {
        {step (mA)} step_ma {format %g} edge edge_ns duration {load (pF)} cload_pf {format %g}
        corner corner {} {setting (V)} setting_v {format %.1f}} $command]
    return "[join $parts \n\n]\n"
}

# line steps

proc line_where {row} {
    dict get $row corner
}

proc line_pair {row} {
    format "%.1f and %.1f V" [dict get $row low_v] [dict get $row high_v]
}

proc line_conditions {row} {
    format "%s, %s ramps, %g mA" [line_pair $row] [duration [dict get $row ramp_ns]] [dict get $row load_ma]
}

proc line_document {rows command source} {
    set model [select $rows {view model}]
    set parts [list ".. generated by $command: $source, do not edit"]
    set ramps [lsort -real -decreasing -unique [lmap row $model {dict get $row ramp_ns}]]
    set pairs [lsort -unique [lmap row $model {list [dict get $row low_v] [dict get $row high_v]}]]
    set loads [lsort -real -unique [lmap row $model {dict get $row load_ma}]]

    # worst over corners
    set table {}
    foreach pair $pairs {
        lassign $pair low high
        foreach {direction figure} {rising rise_deviation_mv falling fall_deviation_mv} {
            foreach load $loads {
                set cells [list [format "%.1f to %.1f V" {*}[expr {$direction eq "rising" ? [list $low $high] : [list $high $low]}]] [format %g $load]]
                foreach ramp $ramps {
                    set group [select $model [list low_v $low high_v $high load_ma $load ramp_ns $ramp]]
                    lappend cells [worst_cell $group [list column $figure] %+.1f line_where 1]
                }
                lappend table $cells
            }
        }
    }
    lappend parts [section "Worst over the corners"] \
        "Each cell holds the model's largest deviation of VOUT from its level before the step, over the five corners, with its sign and the corner where it occurs (``$command``). The setting is 1.2 V and the load capacitance 100 pF." \
        [list_table "Model deviation of VOUT (mV)" [concat {{VIN step} {load (mA)}} [lmap ramp $ramps {format "%s ramp" [duration $ramp]}]] $table]

    # full range with the slowest ramp, per corner
    set table {}
    set full [select $model [list low_v [tcl::mathfunc::min {*}[lmap pair $pairs {lindex $pair 0}]] \
        high_v [tcl::mathfunc::max {*}[lmap pair $pairs {lindex $pair 1}]] ramp_ns [lindex $ramps 0]]]
    foreach row [lsort -command {apply {{a b} {
        expr {[corner_rank $a] - [corner_rank $b] ? [corner_rank $a] - [corner_rank $b] : [dict get $a load_ma] < [dict get $b load_ma] ? -1 : 1}
    }}} $full] {
        lappend table [list [dict get $row corner] [format %g [dict get $row load_ma]] \
            [figure_text [dict get $row rise_deviation_mv] %+.1f] [figure_text [dict get $row fall_deviation_mv] %+.1f]]
    }
    if {[llength $full]} {
        set title "Model on the full input range, [duration [lindex $ramps 0]] ramps"
        lappend parts [section "Full input range"] \
            "The model was run at each corner, with its own parameters, on VIN steps across the whole input range with the slowest ramps (``$command``)." \
            [list_table $title {corner {load (mA)} {rising VIN (mV)} {falling VIN (mV)}} $table]
    }

    # transistor points at tt
    set table {}
    foreach row [select $rows {view transistors}] {
        set match [select $model [list corner [dict get $row corner] low_v [dict get $row low_v] \
            high_v [dict get $row high_v] ramp_ns [dict get $row ramp_ns] load_ma [dict get $row load_ma]]]
        set cells [list [line_conditions $row]]
        foreach figure {rise_deviation_mv fall_deviation_mv} {
            lappend cells [model_text $match [list column $figure] %+.1f] \
                [figure_text [dict get $row $figure] %+.1f]
        }
        lappend table $cells
    }
    lappend parts [section "Model against transistors"] \
        "At tt ``$command`` also runs a few points of the sweep on transistors, which are extracted-core runs: the extracted ldo_core with the output, divider and control schematics, from the cells of the model bench's run." \
        [list_table "Model and extracted-core transistors at tt" \
            {{VIN step, ramp, load} {rising VIN, model (mV)} {rising VIN, transistors (mV)}
                {falling VIN, model (mV)} {falling VIN, transistors (mV)}} $table]

    lappend parts [section "Failed runs"] [failure_table $rows {
        {low VIN (V)} low_v {format %.1f} {high VIN (V)} high_v {format %.1f} ramp ramp_ns duration
        {load (mA)} load_ma {format %g} corner corner {}} $command]
    return "[join $parts \n\n]\n"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    front_end {
        if {[llength $argv] != 4 || [lindex $argv 0] ni {load line}} {
            error "usage: tclsh scripts/sweep_tables.tcl load|line CSV RST COMMAND"
        }
        lassign $argv kind csv rst command
        set rows [read_csv $csv [set ::${kind}_columns]]
        set text [${kind}_document $rows $command "tclsh scripts/sweep_tables.tcl $kind $csv $rst"]
        set handle [open $rst w]
        puts -nonewline $handle $text
        close $handle
        note "wrote $rst from [llength $rows] rows"
    }
}
