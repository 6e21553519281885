set pitch 0.9
set spinepitch 1.2
set gap 0.8
set columngap 4.0
set unitgap 4.0
set shelfgap 6.0

set plan {}
set shelves {}
set tracks {}
set wires {}
set spines {}
set column 0

proc g {value} { expr {round($value * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# floorplan entries
# a row is added to the top of its column, space um above the row below
proc row {column space kind body devices {flip 0}} {
    global plan
    dict lappend plan $column [list $space $kind $body $devices $flip]
}

# a shelf of MIM units starts over its column's rows, clear of the spines,
# above the shelf before it
proc shelf {column units} {
    global shelves
    lappend shelves [list $column $units]
}

# device cells
# labels and extent are read back from the saved cell, because magic without a
# window reports no label positions
# Every new cell is renamed at once. The generator names a cell by a short hash of its
# parameters and draws into a cell of that name if one exists, so two sizes that share a
# hash would otherwise be drawn over each other.
set cells {}
proc make {kind params} {
    global cell cells
    if {[dict exists $cells "$kind $params"]} {
        return [dict get $cells "$kind $params"]
    }
    load $cell
    box values 0 0 0 0
    magic::gencell sg13g2::$kind scratch {*}$params
    set hashed [instance list celldef scratch]
    select cell scratch
    delete
    set name ${hashed}_[dict size $cells]
    cellname rename $hashed $name
    writeall force $name
    set scale 0.01
    set layer ""
    set xs {}
    set ys {}
    set pins {}
    set handle [open $name.mag]
    foreach line [split [read $handle] \n] {
        if {[regexp {^magscale 1 2} $line]} { set scale 0.005 }
        regexp {^<< (\S+) >>} $line - layer
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line - x1 y1 x2 y2] && $layer ne "checkpaint"} {
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
        if {[regexp {^[rf]label \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)} $line - x1 y1 x2 y2 label]} {
            dict set pins $label [list [expr {($x1 + $x2) * $scale / 2}] [expr {($y1 + $y2) * $scale / 2}]]
        }
    }
    set bbox [list [expr {[tcl::mathfunc::min {*}$xs] * $scale}] [expr {[tcl::mathfunc::min {*}$ys] * $scale}] \
            [expr {[tcl::mathfunc::max {*}$xs] * $scale}] [expr {[tcl::mathfunc::max {*}$ys] * $scale}]]
    close $handle
    load $cell
    dict set cells "$kind $params" [list $name $bbox $pins]
    return [list $name $bbox $pins]
}

proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [g $x]um [g $y]um
}

# channels and tracks
proc channel {nets top} {
    global pitch tracks column
    set result {}
    set y [expr {$top - 0.6}]
    foreach net $nets {
        set id [llength $tracks]
        lappend tracks [dict create net $net y $y xs {} column $column]
        dict set result $net $id
        set y [expr {$y - $pitch}]
    }
    return $result
}

proc reach {id x} {
    global tracks
    set track [lindex $tracks $id]
    dict lappend track xs $x
    lset tracks $id $track
}

proc tracky {id} {
    global tracks
    dict get [lindex $tracks $id] y
}

proc stub {x y1 id {layer metal2}} {
    set y2 [tracky $id]
    if {$layer eq "metal1"} {
        pad via1 $x $y1 0.2
    }
    rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
    pad via2 $x $y2 0.2
    reach $id $x
}

proc unique {items} {
    set result {}
    foreach item $items {
        if {$item ni $result} { lappend result $item }
    }
    return $result
}

proc ids {net {where ""}} {
    global tracks
    set result {}
    set index 0
    foreach track $tracks {
        if {[dict get $track net] eq $net && ($where eq "" || [dict get $track column] eq $where)} {
            lappend result $index
        }
        incr index
    }
    return $result
}

# metal4 wires
# every vertical metal4 wire is kept, so that a MIM drop can be moved off the
# ones already drawn
proc keep {x half y1 y2} {
    global wires
    lappend wires [list $x $half [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

# a via3 pad beside a stub's via2 pad would leave a notch in the track
proc crowded {id x} {
    global tracks
    foreach other [dict get [lindex $tracks $id] xs] {
        if {abs($other - $x) > 0.001 && abs($other - $x) < 0.8} { return 1 }
    }
    return 0
}

proc free {x half y1 y2} {
    global wires
    set low [expr {min($y1, $y2) - 0.3}]
    set high [expr {max($y1, $y2) + 0.3}]
    foreach item $wires {
        lassign $item ox ohalf oy1 oy2
        if {$oy2 > $low && $oy1 < $high && abs($x - $ox) < $half + $ohalf + 0.3} {
            return 0
        }
    }
    return 1
}

# a row of transistors: gates on one side, drains and sources on the other
proc mosrow {kind devices x0 base body {flip 0}} {
    global gap
    if {$flip} {
        set contacts {topc 0 botc 1}
    } else {
        set contacts {topc 1 botc 0}
    }
    set made {}
    set width 0
    set height 0
    foreach device $devices {
        lassign $device d g s w l nf
        if {$nf eq ""} { set nf 1 }
        set nets [dict create d $d g $g s $s]
        # the generator takes the width of one finger
        set params [list w [expr {$w / double($nf)}] l $l nf $nf m 1 guard 0 {*}$contacts]
        lassign [make $kind $params] name bbox pins

        # the generator leaves the last diffusion strip of a multi-finger device unlabelled
        if {$nf > 1} {
            lassign [dict get $pins D0] first y
            lassign [dict get $pins S1] second
            set last [expr {$first + $nf * ($second - $first)}]
            dict set pins [expr {$nf % 2 ? "S" : "D"}]$nf [list $last $y]
        }
        lappend made [list $name $bbox $pins $nets]
        set width [expr {$width + [lindex $bbox 2] - [lindex $bbox 0] + $gap}]
        set height [expr {max($height, [lindex $bbox 3] - [lindex $bbox 1])}]
    }

    # terminal nets in left to right order
    set sides {}
    set gates {}
    lappend sides $body
    foreach device $made {
        lassign $device name bbox pins nets
        dict for {label point} $pins {
            set net [dict get $nets [string tolower [string index $label 0]]]
            if {[string index $label 0] eq "G"} {
                lappend gates $net
            } else {
                lappend sides $net
            }
        }
    }
    set sides [unique $sides]
    set gates [unique $gates]

    # side channel, tap strip, devices, gate channel, bottom to top
    global pitch
    set sideheight [expr {[llength $sides] * $pitch + 0.6}]
    set gateheight [expr {[llength $gates] * $pitch + 0.6}]
    if {$flip} {
        set gatechan [channel $gates [expr {$base + $gateheight}]]
        set rowbottom [expr {$base + $gateheight + 0.6}]
        set rowtop [expr {$rowbottom + $height}]
        set tapy [expr {$rowtop + 1.0}]
        set sidechan [channel $sides [expr {$tapy + 0.8 + $sideheight}]]
        set top [expr {$tapy + 0.8 + $sideheight}]
    } else {
        set sidechan [channel $sides [expr {$base + $sideheight}]]
        set tapy [expr {$base + $sideheight + 0.8}]
        set rowbottom [expr {$tapy + 1.0}]
        set rowtop [expr {$rowbottom + $height}]
        set gatechan [channel $gates [expr {$rowtop + 0.6 + $gateheight}]]
        set top [expr {$rowtop + 0.6 + $gateheight}]
    }
    set center [expr {($rowbottom + $rowtop) / 2}]

    set x $x0
    foreach device $made {
        lassign $device name bbox pins nets
        set ox [expr {$x - [lindex $bbox 0]}]
        set oy [expr {$center - ([lindex $bbox 1] + [lindex $bbox 3]) / 2}]
        place $name $ox $oy
        set done {}
        dict for {label point} $pins {
            set net [dict get $nets [string tolower [string index $label 0]]]
            set px [g [expr {$ox + [lindex $point 0]}]]
            set py [g [expr {$oy + [lindex $point 1]}]]
            if {$px in $done} continue
            lappend done $px
            if {[string index $label 0] eq "G"} {
                stub $px $py [dict get $gatechan $net]
            } else {
                # narrow devices need more metal1 than their contacts carry
                set away [expr {$flip ? 0.4 : -0.4}]
                rect metal1 [expr {$px - 0.15}] $py [expr {$px + 0.15}] [expr {$py + $away}]
                stub $px $py [dict get $sidechan $net]
            }
        }
        set x [expr {$x + [lindex $bbox 2] - [lindex $bbox 0] + $gap}]
    }
    set x1 [expr {$x - $gap}]

    # tap strip under or over the row, tied at its left end
    box values [g [expr {$x0 - 1.2}]]um [g [expr {$tapy - 0.18}]]um [g $x1]um [g [expr {$tapy + 0.18}]]um
    if {$kind eq "sg13_hv_pmos"} {
        paint hvnsc
        box grow c 0.07um
        paint hvnsd
        rect nwell [expr {$x0 - 2.2}] [expr {min($tapy, $rowbottom) - 1.0}] \
                [expr {$x1 + 1.0}] [expr {max($tapy, $rowtop) + 1.0}]
    } else {
        sg13g2::hvsubconn_draw
    }
    stub [expr {$x0 - 0.9}] $tapy [dict get $sidechan $body] metal1

    return [list $top $x1]
}

# a bank of rppd segments; each resistor is a run of equal segments joined in series
proc resbank {resistors x0 base} {
    global pitch
    set made {}
    set ends {}
    set tops {}
    set height 0
    foreach resistor $resistors {
        lassign $resistor w l count a b
        set segment [expr {$l / double($count)}]
        lassign [make rppd [list w $w l $segment nx $count bar 0 guard 0]] name bbox pins
        lappend made [list $name $bbox $pins $count $a $b]
        set height [expr {max($height, [lindex $bbox 3] - [lindex $bbox 1])}]
        lappend ends $a
        if {$count % 2} { lappend tops $b } else { lappend ends $b }
    }
    set tops [unique $tops]
    set ends [unique $ends]

    set bottomheight [expr {[llength $ends] * $pitch + 0.6}]
    set bottomchan [channel $ends [expr {$base + $bottomheight}]]
    set rowbottom [expr {$base + $bottomheight + 0.6}]
    set center [expr {$rowbottom + $height / 2}]
    set top [expr {$rowbottom + $height + 1.2 + [llength $tops] * $pitch}]
    set topchan [channel $tops $top]

    set x $x0
    foreach resistor $made {
        lassign $resistor name bbox pins count a b
        set ox [expr {$x - [lindex $bbox 0]}]
        set oy [expr {$center - ([lindex $bbox 1] + [lindex $bbox 3]) / 2}]
        place $name $ox $oy
        set heads {}
        for {set i 0} {$i < $count} {incr i} {
            set suffix [expr {$count == 1 ? "" : "_$i"}]
            lassign [dict get $pins R1$suffix] tx ty
            lassign [dict get $pins R2$suffix] bx by
            lappend heads [list [expr {$ox + $tx}] [expr {$oy + $ty}] [expr {$oy + $by}]]
        }

        # enter at the bottom of the first segment, then join tops and bottoms in turn
        for {set i 0} {$i + 1 < $count} {incr i} {
            lassign [lindex $heads $i] hx ty by
            lassign [lindex $heads [expr {$i + 1}]] nx
            set y [expr {$i % 2 ? $by : $ty}]
            rect metal2 [expr {$hx - 0.3}] [expr {$y - 0.15}] [expr {$nx + 0.3}] [expr {$y + 0.15}]
        }
        lassign [lindex $heads 0] hx ty by
        stub $hx $by [dict get $bottomchan $a]
        lassign [lindex $heads end] hx ty by
        if {$count % 2} {
            stub $hx $ty [dict get $topchan $b]
        } else {
            stub $hx $by [dict get $bottomchan $b]
        }
        set x [expr {$x + [lindex $bbox 2] - [lindex $bbox 0] + 2.0}]
    }
    return [list $top [expr {$x - 2.0}]]
}

# tracks with no devices, for a net that a MIM unit above needs in this column
proc spare {nets x0 base} {
    global pitch
    set top [expr {$base + [llength $nets] * $pitch + 0.6}]
    channel $nets $top
    return [list $top $x0]
}

# the channels that a row will draw, read from the plan before anything is drawn
proc channels {entry} {
    lassign $entry space kind body devices
    switch $kind {
        rppd {
            set ends {}
            set tops {}
            foreach resistor $devices {
                lassign $resistor w l count a b
                lappend ends $a
                if {$count % 2} { lappend tops $b } else { lappend ends $b }
            }
            return [list [unique $ends] [unique $tops]]
        }
        spare {
            return [list $devices]
        }
        default {
            set sides [list $body]
            set gates {}
            foreach device $devices {
                lassign $device d g s
                lappend sides $d $s
                lappend gates $g
            }
            return [list [unique $sides] [unique $gates]]
        }
    }
}

# a net has a spine in a column where it has several tracks or which it leaves
proc spinenets {where} {
    global counts nets joined
    set result {}
    dict for {net n} [dict get $counts $where] {
        if {$net ni $joined && ($n > 1 || [llength [dict get $nets $net]] > 1)} {
            lappend result $net
        }
    }
    return $result
}

# metal4 jumper between the tracks of one net in one column, in place of a spine,
# where the tracks overlap
proc jumper {net where} {
    global tracks
    set lows {}
    set highs {}
    foreach id [ids $net $where] {
        set xs [dict get [lindex $tracks $id] xs]
        lappend lows [tcl::mathfunc::min {*}$xs]
        lappend highs [tcl::mathfunc::max {*}$xs]
    }
    if {[llength $lows] < 2} return
    set ys [lmap id [ids $net $where] {tracky $id}]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    set x [g [expr {([tcl::mathfunc::max {*}$lows] + [tcl::mathfunc::min {*}$highs]) / 2}]]
    while {1 in [lmap id [ids $net $where] {crowded $id $x}] || ![free $x 0.25 $y1 $y2]} {
        set x [expr {$x + 0.5}]
    }
    foreach id [ids $net $where] {
        pad via3 $x [tracky $id] 0.25
        reach $id $x
    }
    rect metal4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    keep $x 0.25 $y1 $y2
}

# MIM plates
# a plate is brought down on metal4 to a track of its net in the column under it,
# the nearest one where there is room
proc targets {net x y} {
    global tracks spans
    set found {}
    foreach id [ids $net] {
        set where [dict get [lindex $tracks $id] column]
        if {$where eq "bridge"} continue
        lassign [dict get $spans $where] left right
        if {$x < $left || $x > $right} continue
        lappend found [list $id [expr {abs([tracky $id] - $y)}]]
    }
    return [lmap item [lsort -real -index 1 $found] {lindex $item 0}]
}

proc descend {x y id} {
    set ty [tracky $id]
    rect metal4 [expr {$x - 0.2}] [expr {min($y, $ty)}] [expr {$x + 0.2}] [expr {max($y, $ty)}]
    pad via3 $x $ty 0.25
    reach $id $x
    keep $x 0.25 $y $ty
}

# the free x nearest the wanted one, between low and high, for a drop of the net from y,
# with its track; a farther track is tried only where the two nearest have no room anywhere
proc clear {net x y low high} {
    foreach last {1 end} {
        for {set step 0} {$step < 400} {incr step} {
            set candidate [g [expr {$x + ($step % 2 ? -1 : 1) * (($step + 1) / 2) * 0.5}]]
            if {$candidate < $low || $candidate > $high} continue
            foreach id [lrange [targets $net $candidate $y] 0 $last] {
                if {![crowded $id $candidate] && [free $candidate 0.25 $y [tracky $id]]} {
                    return [list $candidate $id]
                }
            }
        }
    }
    error "no room for a $net drop near $x $y"
}

proc mimarray {} {
    global shelves spans unitgap shelfgap mimbase
    set levels {}
    dict for {where span} $spans {
        dict set levels $where $mimbase
    }
    set placed {}
    foreach shelf $shelves {
        lassign $shelf where list
        set made {}
        set x1 [lindex [dict get $spans $where] 3]
        set x $x1
        foreach unit $list {
            lassign $unit side count
            lassign [make cap_cmim [list w $side l $side nx 1 ny $count wmax 80 lmax 80]] name bbox
            lappend made [list $unit $name $bbox $x]
            set x [expr {$x + [lindex $bbox 2] - [lindex $bbox 0] + $unitgap}]
        }
        set x2 [expr {$x - $unitgap}]

        # a shelf sits above every shelf in the columns that it covers
        set y $mimbase
        dict for {column span} $spans {
            if {[lindex $span 0] < $x2 && [lindex $span 1] > $x1} {
                set y [expr {max($y, [dict get $levels $column])}]
            }
        }
        set height 0
        foreach item $made {
            lassign $item unit name bbox x
            lassign $unit side count toplate bottomplate
            lassign $bbox bx1 by1 bx2 by2
            set ox [expr {$x - $bx1}]
            place $name $ox [expr {$y - $by1}]
            lappend placed [dict create x1 $x y1 $y x2 [expr {$x + $bx2 - $bx1}] y2 [expr {$y + $by2 - $by1}] \
                    center $ox side $side top $toplate bottom $bottomplate]
            set height [expr {max($height, $by2 - $by1)}]
        }
        dict for {column span} $spans {
            if {[lindex $span 0] < $x2 && [lindex $span 1] > $x1} {
                dict set levels $column [expr {$y + $height + $shelfgap}]
            }
        }
    }
    return $placed
}

# the highest plate of the net below y at x
proc under {placed x y net} {
    set best ""
    foreach unit $placed {
        if {[dict get $unit bottom] eq $net && $x > [dict get $unit x1] + 1.0 && $x < [dict get $unit x2] - 1.0
                && [dict get $unit y2] < $y && ($best eq "" || [dict get $unit y2] > [dict get $best y2])} {
            set best $unit
        }
    }
    return $best
}

proc capacitors {} {
    global platenets
    set placed [mimarray]
    set dropped {}

    foreach unit $placed {
        dict with unit {
            # top plate on TopMetal1 out over the bottom plate's edge, then down to metal4
            set bx [expr {$center - $side / 4.0}]
            if {$top in $platenets} {
                set tx [expr {$center + $side / 4.0}]
            } else {
                lassign [clear $top [expr {$center + $side / 4.0}] [expr {$y1 - 4.1}] \
                        [expr {$center + 2.0}] [expr {$x2 - 2.0}]] tx topid
            }
            rect metal6 [expr {$tx - 1.1}] [expr {$y1 - 3.9}] [expr {$tx + 1.1}] [expr {$y1 + 2.0}]
            rect metal5 [expr {$tx - 0.8}] [expr {$y1 - 4.6}] [expr {$tx + 0.8}] [expr {$y1 - 1.5}]
            pad via5 $tx [expr {$y1 - 2.4}] 0.5
            if {$top in $platenets} {
                # joined on metal5 to the plate of the same net just below
                set below [under $placed $tx $y1 $top]
                if {$below eq ""} {
                    error "no $top plate under the top plate tab at $tx $y1"
                }
                rect metal5 [expr {$tx - 0.8}] [expr {[dict get $below y2] - 1.0}] [expr {$tx + 0.8}] [expr {$y1 - 1.5}]
            } else {
                pad via4 $tx [expr {$y1 - 4.1}] 0.2
                descend $tx [expr {$y1 - 4.1}] $topid
            }

            # bottom plate on a metal5 tab; a plate net with devices gets one drop, from
            # the first of its plates that stands over one of its tracks
            set drop [expr {$bottom ni $platenets}]
            if {!$drop && $bottom ni $dropped && [ids $bottom] ne ""} {
                set drop [expr {![catch {clear $bottom $bx [expr {$y1 - 1.2}] [expr {$x1 + 2.0}] \
                        [expr {min($center - 2.0, $tx - 3.0)}]}]}]
                if {$drop} { lappend dropped $bottom }
            }
            if {$drop} {
                lassign [clear $bottom $bx [expr {$y1 - 1.2}] [expr {$x1 + 2.0}] \
                        [expr {min($center - 2.0, $tx - 3.0)}]] bx bottomid
                rect metal5 [expr {$bx - 0.5}] [expr {$y1 - 1.5}] [expr {$bx + 0.5}] [expr {$y1 + 0.5}]
                pad via4 $bx [expr {$y1 - 1.2}] 0.2
                descend $bx [expr {$y1 - 1.2}] $bottomid
            }
        }
    }

    foreach net $platenets {
        if {[ids $net] ne "" && $net ni $dropped} {
            error "no $net plate stands over a $net track"
        }
    }

    # the plates of a plate net are joined in turn, left to right, by a band across each gap
    # kept narrow, since it crosses the spines
    foreach net $platenets {
        set plates [lsort -real -index 1 [lmap unit $placed {
            if {[dict get $unit bottom] ne $net} continue
            list $unit [dict get $unit x1]
        }]]
        foreach item [lrange $plates 0 end-1] next [lrange $plates 1 end] {
            set left [lindex $item 0]
            set right [lindex $next 0]
            set y1 [expr {max([dict get $left y1], [dict get $right y1])}]
            set y2 [expr {min([dict get $left y2], [dict get $right y2])}]
            if {$y2 - $y1 < 6.0} {
                error "the $net plates at [dict get $left x1] and [dict get $right x1] do not face each other"
            }
            set middle [expr {($y1 + $y2) / 2}]
            set half 1.5
            rect metal5 [expr {[dict get $left x2] - 1.0}] [expr {$middle - $half}] \
                    [expr {[dict get $right x1] + 1.0}] [expr {$middle + $half}]
            if {$item eq [lindex $plates 0]} {
                set x [expr {([dict get $left x2] + [dict get $right x1]) / 2}]
                box values [g $x]um [g $middle]um [g $x]um [g $middle]um
                label $net c metal5
            }
        }
    }
}

# tracks, spines and ports
proc finish {} {
    global tracks spines portnets platenets
    set spans {}
    foreach track $tracks {
        set net [dict get $track net]
        set y [dict get $track y]
        set xs [dict get $track xs]
        set key [list [dict get $track column] $net]
        if {[dict exists $spines $key]} {
            set sx [dict get $spines $key]
            lappend xs $sx
            pad via3 $sx $y 0.25
            dict lappend spans $key $y
        }
        if {[dict get $track column] eq "bridge"} {
            foreach key [dict keys $spines "* $net"] {
                if {[lindex $key 0] eq "bridge"} continue
                set sx [dict get $spines $key]
                lappend xs $sx
                pad via3 $sx $y 0.25
                dict lappend spans $key $y
            }
        }
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    }
    dict for {key ys} $spans {
        set sx [dict get $spines $key]
        rect metal4 [expr {$sx - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$sx + 0.2}] [tcl::mathfunc::max {*}$ys]
    }

    # every port is labelled on a spine, on its one track or on its plate
    foreach net $portnets {
        if {$net in $platenets} continue
        set keys [dict keys $spines "* $net"]
        if {$keys ne ""} {
            set key [lindex $keys 0]
            set sx [dict get $spines $key]
            set y [tcl::mathfunc::max {*}[dict get $spans $key]]
            box values [g $sx]um [g $y]um [g $sx]um [g $y]um
            label $net c metal4
        } else {
            set id [lindex [ids $net] 0]
            if {$id eq ""} {
                error "port $net has no track"
            }
            set x [tcl::mathfunc::min {*}[dict get [lindex $tracks $id] xs]]
            box values [g $x]um [g [tracky $id]]um [g $x]um [g [tracky $id]]um
            label $net c metal3
        }
    }
}

# plan
# a device is drain, gate, source, width, length and fingers; a resistor is
# width, length, segments and its two ends

# stage1: folded cascode with the common-centroid PMOS pair, and the slope cancel past the end dummy
row 0 2 sg13_hv_nmos VSS {
    {VSS VSS VSS 4 2}
    {AL NCAS DL 4 2} {V1 NCAS DR 4 2} {V1 NCAS DR 4 2} {AL NCAS DL 4 2}
    {VSS VSS VSS 4 2} {VSS VSS VSS 2 4}
    {DL NSD SL 2 4} {DR NSD SR 2 4} {DR NSD SR 2 4} {DL NSD SL 2 4}
    {VSS VSS VSS 2 4} {KL NCAS DL 8 1}
}
row 0 2 sg13_hv_pmos VIN {
    {VIN VIN VIN 8 4}
    {AL AL QL 8 4} {V1 AL QR 8 4} {V1 AL QR 8 4} {AL AL QL 8 4}
    {VIN VIN VIN 8 4} {CS PB VIN 8 4} {VIN VIN VIN 8 4}
}

# input pair, ABBA over BAAB, n-well on the common source
row 0 3 sg13_hv_pmos CS {
    {CS CS CS 10 2} {DR VREF CS 10 2} {DL FB CS 10 2} {DL FB CS 10 2} {DR VREF CS 10 2} {CS CS CS 10 2}
}
row 0 1 sg13_hv_pmos CS {
    {CS CS CS 10 2} {DL FB CS 10 2} {DR VREF CS 10 2} {DR VREF CS 10 2} {DL FB CS 10 2} {CS CS CS 10 2}
}

# stage1's loads and sources, with the replica's degeneration beside its sources
row 0 2 rppd - {{2 230 5 VIN QL} {2 230 5 VIN QR} {2 230 5 SL VSS} {2 230 5 SR VSS} {1 230 5 RS0 VSS}}

# bias beside the dropout hold's pair and mirrors
row 0 2 sg13_hv_nmos VSS {
    {VSS VSS VSS 2 4}
    {IBIAS IBIAS VSS 1 4} {PB IBIAS VSS 1 4} {PB IBIAS VSS 1 4} {IBIAS IBIAS VSS 1 4}
    {NCAS NCAS VSS 0.8 10} {NSD NSD RS0 2 4}
    {VSS VSS VSS 2 4}
    {VSS VSS VSS 10 1} {HX V1 HS 10 1} {HQ VC HS 10 1} {VSS VSS VSS 10 1}
    {HS TN VSS 1 4} {TN TN VSS 1 4} {SN SN VSS 1 4} {SC SN VSS 1 4} {HQ NCAS SC 2 1} {VC VC VSS 0.3 2} {SG IBIAS VSS 1 8}
}
row 0 2 sg13_hv_pmos VIN {
    {VIN VIN VIN 2 4}
    {PB PB VIN 4 4} {NCAS PB VIN 2 4} {NSD PB VIN 5 4} {BVI PB VIN 2 4}
    {VIN VIN VIN 2 4} {VC PB VIN 1 8} {HQ PB VIN 1 8}
    {VIN VIN VIN 1 2} {DD DD VIN 1 2} {TN DD VIN 1 2} {HX HX VIN 1 2}
    {HQ HQ VIN 1 1} {HM HQ VIN 10 1} {SG SG VIN 8 1} {SN SG VOUT 8 1} {SN SG VOUT 8 1} {SN SG VOUT 8 1}
}

# the hold's cascode in its own well
row 0 3 sg13_hv_pmos HM {
    {V1 VL HM 10 1}
}

# the hold's long sinks
row 0 3 sg13_hv_nmos VSS {
    {HX IBIAS VSS 0.5 40} {DD IBIAS VSS 0.5 40} {TN IBIAS VSS 0.5 20}
}

# the pull-down sensor and the slope sink, for their MIM units above
row 0 1 spare - {US ZV}

# stage2: every device on V2 stands in the first two rows, next to the tabs of Ct and Cb,
# with V2's drains together in each row
# the pull-down sensor UM beside its bias US, and the ramp sensor's replicas beside DAV and DAZ
row 1 2 sg13_hv_nmos VSS {
    {VSS VSS VSS 2 0.5} {GA GA RA 8 0.5 4}
    {V2 GA SA 100 0.6 10} {V2 UG VSS 12 0.6 2} {DD VC V2 6 2}
    {SA IBIAS VSS 14 4 2} {VSS VSS VSS 4 4}
    {US IBIAS VSS 4 4} {UD IBIAS US 20 0.6 2} {VSS VSS VSS 2 0.6} {UG UG VSS 0.6 0.6}
    {VSS VSS VSS 2 1} {PGA NV ZV 2 1} {NV NV NV2 2 1} {VSS VSS VSS 2 1}
    {VSS VSS VSS 4 4} {ZM ZV VSS 4 4} {ZV ZV VSS 4 4} {NV2 NV2 VSS 4 4} {VSS VSS VSS 4 4}
} 1
row 1 1 sg13_hv_pmos VIN {
    {VIN VIN VIN 4 2} {X2 X2 VIN 4 2} {VFF X2 VIN 2 2} {VFF GB SB 100 0.5 10} {V2 GB SB 100 0.5 10}
    {V2 X2 VIN 40 2 10} {V2 LP VIN 64 0.5 8} {LP LP VIN 8 0.5} {VFF LP VIN 32 0.5 4} {VIN VIN VIN 2 0.5}
}
row 1 2 sg13_hv_pmos VIN {
    {VIN VIN VIN 4 0.5} {PGA PGA VIN 4 0.5} {GA PGA DS 160 0.5 16}
    {SB PB VIN 6 4} {NGB PB VIN 0.6 4} {GB GB RB 20 0.5 2} {VR PB VIN 4 4} {NV PB VIN 0.6 4}
    {VIN VIN VIN 4 2} {ZM ZM VIN 4 2} {PGA ZM VIN 4 2} {VIN VIN VIN 4 2}
    {UD UD VIN 1 0.5} {UG UD UOS 6 0.5} {UOS PB VIN 10 1} {UD PB VIN 3 1} {DS PDN VIN 320 0.5 32}
}

# stage2's input pair and booster B's drive, with the release's LD beside LS
row 1 2 sg13_hv_nmos VSS {
    {VSS VSS VSS 4 4} {T2 IBIAS VSS 4 4}
    {VSS VSS VSS 10 2} {X2 V1 T2 10 2} {VIN VR T2 10 2} {VSS VSS VSS 10 2}
    {VR VR RR 10 2} {X2 IBIAS VSS 0.6 8} {PGA IBIAS VSS 0.6 8}
    {NGB NGB VSS 0.3 4} {GB NGB VSS 3 4} {RA IBIAS VSS 14 4 2} {RA IBIAS VSS 14 4 2}
    {VSS VSS VSS 4 4} {LB LB VSS 4 4} {LT LH VSS 10 4} {VSS VSS VSS 4 4} {LE NCAS LT 10 1}
    {LG LG VSS 2 1} {LP LG LW 4 1} {LW V1 VSS 40 1 4}
}

# release: LF beside LL
row 1 2 sg13_hv_pmos VIN {
    {VIN VIN VIN 2 8} {LB PB VIN 2 8} {LE PB VIN 1.8 2} {VIN VIN VIN 2 2}
    {LE LE VIN 1 0.5} {LK LE LOS 9 0.5} {LK LE LOS 9 0.5} {LOS PB VIN 40 4 4} {LG VL LK 9 0.5} {LG VL LK 9 0.5}
    {TR PB VIN 2 4} {UG PB VIN 0.5 40}
}

# standing current: TS in five parallel parts over TL in two
row 1 2 sg13_hv_nmos VSS {
    {VOUT TG TSS 400 0.6 40} {VOUT TG TSS 400 0.6 40} {VOUT TG TSS 400 0.6 40}
}
row 1 2 sg13_hv_nmos VSS {
    {VOUT TG TSS 400 0.6 40} {VOUT TG TSS 400 0.6 40} {LP IBIAS VSS 0.3 40}
}
row 1 2 sg13_hv_nmos VSS {
    {TSS TR VSS 300 1 30} {TSS TR VSS 300 1 30} {TR TR VSS 10 1}
}
row 1 2 rppd - {{1 288 8 RR VSS} {1 231 7 RA VSS} {1 192 6 VIN RB} {0.5 320 10 LH LB} {0.5 96 3 VREF TG}}

# MIM array over the rows
# a unit is its side, the units stacked in it, its top plate and its bottom plate
shelf 0 {{63.2 2 V1 VOUT} {51.6 1 VIN KL}}
shelf 1 {{63.2 2 SA VOUT} {57.7 2 SB VOUT}}
shelf 0 {{51.6 1 VOUT US} {51.6 1 VIN ZV}}
shelf 1 {{63.2 1 VOUT LH} {51.6 1 V1 PGA}}
shelf 1 {{25.8 1 V1 NGB} {25.8 1 TG VSS}}

# nets of one column joined on their own tracks by a jumper where the tracks overlap
set joined {
    V2 AL DL DR SL SR QL QR CS RS0 HX HQ HS TN SN SG HM
    GA RA X2 SB LP GB NGB RB VR NV ZM RR NV2 UD UG UOS LB LE LG LH LOS PGA TG TSS TR
}
# nets joined on metal5 between their MIM plates
set platenets {VOUT}

# layout, written to the working folder
set cell ldo_core
set portnets {VIN VSS VREF IBIAS FB VOUT V2 VFF BVI GA GB VL PDN}
units microns
load $cell
drc off

# tracks of every net in each column, and the columns of every net
set counts {}
dict for {where entries} $plan {
    set count {}
    foreach entry $entries {
        foreach names [channels $entry] {
            foreach net $names { dict incr count $net }
        }
    }
    dict set counts $where $count
}
set nets {}
dict for {where count} $counts {
    dict for {net n} $count { dict lappend nets $net $where }
}

# columns, in pairs that face each other across their spines
set spans {}
set x0 0
set index 0
dict for {column entries} $plan {
    set names [spinenets $column]
    set bundle [expr {([llength $names] - 1) * $spinepitch}]
    if {$index % 2} {
        set spinex $x0
        set rowx [expr {$x0 + $bundle + 4.0}]
    } else {
        set rowx $x0
    }

    set top 0
    set right $rowx
    foreach entry $entries {
        lassign $entry space kind body devices flip
        switch $kind {
            rppd { lassign [resbank $devices $rowx [expr {$top + $space}]] top width }
            spare { lassign [spare $devices $rowx [expr {$top + $space}]] top width }
            default { lassign [mosrow $kind $devices $rowx [expr {$top + $space}] $body $flip] top width }
        }
        set right [expr {max($right, $width)}]
    }
    if {$index % 2 == 0} {
        set spinex [expr {$right + 3.0}]
    }
    foreach net $names {
        dict set spines [list $column $net] $spinex
        set spinex [expr {$spinex + $spinepitch}]
    }
    foreach net $joined {
        if {[dict exists $counts $column $net]} {
            jumper $net $column
        }
    }
    set x1 [expr {$index % 2 ? $right + 1.0 : $spinex - $spinepitch + 1.0}]
    dict set spans $column [list $x0 $x1 $top $rowx]
    set x0 [expr {$x1 + $columngap}]
    incr index
}

# nets of more than one column are bridged under the rows
set column bridge
set bridged {}
dict for {net where} $nets {
    if {[llength $where] > 1} { lappend bridged $net }
}
channel $bridged 0

# spine wires are known before the MIM drops look for room
foreach key [dict keys $spines] {
    set ys [lmap id [ids [lindex $key 1] [lindex $key 0]] {tracky $id}]
    if {[lindex $key 1] in $bridged} {
        lappend ys {*}[lmap id [ids [lindex $key 1] bridge] {tracky $id}]
    }
    keep [dict get $spines $key] 0.25 [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

set mimbase 2
capacitors
finish

select top cell
port makeall
writeall force
gds write $cell.gds
quit -noprompt
