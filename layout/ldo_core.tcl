set pitch 0.9
set spinepitch 1.2
set gap 0.8

set tracks {}
set jumpers {}
set mim {}

proc g {value} { expr {round($value * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# device cells
# labels and extent are read back from the saved cell, because magic without a
# window reports no label positions
proc make {kind params} {
    global cell
    load $cell
    box values 0 0 0 0
    magic::gencell sg13g2::$kind scratch {*}$params
    set name [instance list celldef scratch]
    select cell scratch
    delete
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
    return [list $name $bbox $pins]
}

proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [g $x]um [g $y]um
}

# channels and tracks
proc channel {nets top} {
    global pitch tracks
    set result {}
    set y [expr {$top - 0.6}]
    foreach net $nets {
        set id [llength $tracks]
        lappend tracks [dict create net $net y $y xs {}]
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
        lassign $device w l nf nets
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

# metal4 jumper between two tracks of one net, in place of a spine
proc jumper {net x} {
    global tracks jumpers
    set ids {}
    set index 0
    foreach track $tracks {
        if {[dict get $track net] eq $net} { lappend ids $index }
        incr index
    }
    set ys {}
    foreach id $ids {
        pad via3 $x [tracky $id] 0.25
        reach $id $x
        lappend ys [tracky $id]
    }
    rect metal4 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
    lappend jumpers $net
}

proc dummies {net w l} {
    list $w $l 1 [dict create d $net g $net s $net]
}

proc fet {d g s w l {nf 1}} {
    list $w $l $nf [dict create d $d g $g s $s]
}

# bias: NMOS line, PMOS line and the replica's degeneration
proc bias {x0 base} {
    set nmos [list [dummies VSS 2 4] \
            [fet IBIAS IBIAS VSS 1 4] [fet PB IBIAS VSS 1 4] \
            [fet PB IBIAS VSS 1 4] [fet IBIAS IBIAS VSS 1 4] \
            [fet NCAS NCAS VSS 0.8 10] [fet NSD NSD RS0 2 4] [dummies VSS 2 4]]
    lassign [mosrow sg13_hv_nmos $nmos $x0 $base VSS] top right

    set pmos [list [dummies VIN 2 4] \
            [fet PB PB VIN 4 4] [fet NCAS PB VIN 2 4] [fet NSD PB VIN 5 4] \
            [fet BVI PB VIN 2 4] [dummies VIN 2 4]]
    lassign [mosrow sg13_hv_pmos $pmos $x0 [expr {$top + 2}] VIN] top right2

    lassign [resbank {{1 230 5 RS0 VSS}} $x0 [expr {$top + 1}]] top right3
    return [list $top [expr {max($right, $right2, $right3)}]]
}

# stage1: folded cascode with the common-centroid PMOS pair
proc stage1 {x0 base} {
    set nmos [list [dummies VSS 4 2] \
            [fet AL NCAS DL 4 2] [fet V1 NCAS DR 4 2] [fet V1 NCAS DR 4 2] [fet AL NCAS DL 4 2] \
            [dummies VSS 4 2] [dummies VSS 2 4] \
            [fet DL NSD SL 2 4] [fet DR NSD SR 2 4] [fet DR NSD SR 2 4] [fet DL NSD SL 2 4] \
            [dummies VSS 2 4]]
    lassign [mosrow sg13_hv_nmos $nmos $x0 $base VSS] top right

    set load [list [dummies VIN 8 4] \
            [fet AL AL QL 8 4] [fet V1 AL QR 8 4] [fet V1 AL QR 8 4] [fet AL AL QL 8 4] \
            [dummies VIN 8 4] [fet CS PB VIN 8 4] [dummies VIN 8 4]]
    lassign [mosrow sg13_hv_pmos $load $x0 [expr {$top + 2}] VIN] top right2

    # input pair, ABBA over BAAB, n-well on the common source
    set fb [fet DL FB CS 10 2]
    set ref [fet DR VREF CS 10 2]
    set edge [dummies CS 10 2]
    lassign [mosrow sg13_hv_pmos [list $edge $ref $fb $fb $ref $edge] $x0 [expr {$top + 3}] CS] top right3
    lassign [mosrow sg13_hv_pmos [list $edge $fb $ref $ref $fb $edge] $x0 [expr {$top + 1}] CS] top right4

    lassign [resbank {{2 230 5 VIN QL} {2 230 5 VIN QR} {2 230 5 SL VSS} {2 230 5 SR VSS}} \
            $x0 [expr {$top + 2}]] top right5
    return [list $top [expr {max($right, $right2, $right3, $right4, $right5)}]]
}

# stage2: pair against the replica level, drives, boosters and the slope sink
proc stage2 {x0 base} {
    global mim
    lassign [resbank {{1 288 6 RR VSS} {1 77 2 RA VSS} {1 192 4 VIN RB}} $x0 $base] top right1

    set nmos [list [dummies VSS 4 4] [fet T2 IBIAS VSS 4 4] \
            [dummies VSS 10 2] [fet X2 V1 T2 10 2] [fet VIN VR T2 10 2] [dummies VSS 10 2] \
            [fet VR VR RR 10 2] [fet X2 IBIAS VSS 0.6 8] [fet PGA IBIAS VSS 0.6 8] [fet GA GA RA 2 0.5] \
            [fet V2 GA SA 100 0.6 10] [fet SA IBIAS VSS 20 4 4] \
            [fet NGB NGB VSS 0.3 4] [fet GB NGB VSS 3 4] [dummies VSS 3 4]]
    lassign [mosrow sg13_hv_nmos $nmos $x0 [expr {$top + 2}] VSS 1] top right2

    set drive [list [dummies VIN 4 2] [fet X2 X2 VIN 4 2] [fet V2 X2 VIN 40 2 10] \
            [fet VFF X2 VIN 2 2] [fet V2 GB SB 100 0.5 10] [fet VFF GB SB 100 0.5 10] \
            [fet VR PB VIN 4 4] [dummies VIN 4 4]]
    lassign [mosrow sg13_hv_pmos $drive $x0 [expr {$top + 1}] VIN] top right3

    set boost [list [dummies VIN 8 1] [fet PGA PGA VIN 8 1] [fet GA PGA VIN 80 1 8] \
            [fet SB PB VIN 20 4 2] [fet NGB PB VIN 0.6 4] [fet GB GB RB 20 0.5 2] [dummies VIN 4 4]]
    lassign [mosrow sg13_hv_pmos $boost $x0 [expr {$top + 2}] VIN] top right4

    # release path: RD among the RS units, RF among the RL units, RM among RU and RV
    # the slope sink shares the row, past the end dummy
    set sink [list [dummies VSS 2 2] [fet D4 G4 VSS 12 2 6] [fet G4 G4 VSS 12 2 6] \
            [fet D4 G4 VSS 12 2 6] [dummies VSS 2 2] \
            [fet PGA IBIAS ZV 2 1] [fet ZV ZV VSS 2 1] [fet ZV IBIAS VSS 0.6 32]]
    lassign [mosrow sg13_hv_nmos $sink $x0 [expr {$top + 2}] VSS] top right5

    set load [list [dummies VIN 1 4] [fet D4 PB VIN 9 4 9] [fet G4 PB VIN 6 4 6] \
            [fet D4 PB VIN 9 4 9] [dummies VIN 1 4]]
    lassign [mosrow sg13_hv_pmos $load $x0 [expr {$top + 2}] VIN] top right6

    set lift [fet V2 D4 VIN 40 0.5 20]
    set feed [fet VFF D4 VIN 20 0.5 10]
    set pull [list [dummies VIN 2 0.5] $lift $feed [fet D4 D4 VIN 2 0.5] $feed $lift [dummies VIN 2 0.5]]
    lassign [mosrow sg13_hv_pmos $pull $x0 [expr {$top + 1}] VIN] top right7

    # V2 stays on its own tracks in three rows, joined next to their left ends
    jumper V2 [expr {$x0 + 2.5}]

    lappend mim {51.6 1 V1 PGA} {25.8 1 V1 NGB} {44.7 1 VOUT G4} {51.6 1 VIN ZV}
    return [list $top [expr {max($right1, $right2, $right3, $right4, $right5, $right6, $right7)}]]
}

# compensation capacitors: MIM units in columns, plates brought down to one channel
proc capacitors {x0 base} {
    global mim
    set units [concat {{63.2 2 V1 VOUT} {63.2 2 SA VOUT} {57.7 2 SB VOUT}} $mim]
    set nets {}
    foreach unit $units {
        lappend nets [lindex $unit 2] [lindex $unit 3]
    }
    set nets [unique $nets]
    set chan [channel $nets $base]
    set bottom [expr {$base + 4.0}]

    set x $x0
    foreach unit $units {
        lassign $unit side count toplate bottomplate
        lassign [make cap_cmim [list w $side l $side nx 1 ny $count wmax 80 lmax 80]] name bbox pins
        set ox [expr {$x - [lindex $bbox 0]}]
        set oy [expr {$bottom - [lindex $bbox 1]}]
        place $name $ox $oy

        # top plate on TopMetal1 out over the bottom plate's edge, then down to metal4
        set tx [expr {$ox + $side / 4.0}]
        rect metal6 [expr {$tx - 1.1}] [expr {$bottom - 3.9}] [expr {$tx + 1.1}] [expr {$bottom + 2.0}]
        rect metal5 [expr {$tx - 0.8}] [expr {$bottom - 4.6}] [expr {$tx + 0.8}] [expr {$bottom - 1.5}]
        pad via5 $tx [expr {$bottom - 2.4}] 0.5
        pad via4 $tx [expr {$bottom - 4.1}] 0.2
        rect metal4 [expr {$tx - 0.2}] [tracky [dict get $chan $toplate]] [expr {$tx + 0.2}] [expr {$bottom - 3.9}]
        pad via3 $tx [tracky [dict get $chan $toplate]] 0.25
        reach [dict get $chan $toplate] $tx

        # bottom plate on a metal5 tab
        set bx [expr {$ox - $side / 4.0}]
        rect metal5 [expr {$bx - 0.5}] [expr {$bottom - 1.5}] [expr {$bx + 0.5}] [expr {$bottom + 0.5}]
        pad via4 $bx [expr {$bottom - 1.2}] 0.2
        rect metal4 [expr {$bx - 0.2}] [tracky [dict get $chan $bottomplate]] [expr {$bx + 0.2}] [expr {$bottom - 1.0}]
        pad via3 $bx [tracky [dict get $chan $bottomplate]] 0.25
        reach [dict get $chan $bottomplate] $bx

        set x [expr {$x + [lindex $bbox 2] - [lindex $bbox 0] + 4.0}]
    }
    return [expr {$x - 4.0}]
}

# tracks, spines and ports
proc spinenets {{more {}}} {
    global tracks jumpers
    set count {}
    foreach track $tracks {
        dict incr count [dict get $track net]
    }
    foreach net $more {
        dict incr count $net
    }
    set result {}
    dict for {net n} $count {
        if {$n > 1 && $net ni $jumpers} { lappend result $net }
    }
    return $result
}

proc finish {spinex} {
    global tracks spinepitch portnets
    set spinenets [spinenets]

    set spinexs {}
    set index 0
    foreach net $spinenets {
        dict set spinexs $net [expr {$spinex + $index * $spinepitch}]
        incr index
    }

    set spans {}
    foreach track $tracks {
        set net [dict get $track net]
        set y [dict get $track y]
        set xs [dict get $track xs]
        if {[dict exists $spinexs $net]} {
            set sx [dict get $spinexs $net]
            lappend xs $sx
            pad via3 $sx $y 0.25
            dict lappend spans $net $y
        }
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    }
    dict for {net ys} $spans {
        set sx [dict get $spinexs $net]
        rect metal4 [expr {$sx - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$sx + 0.2}] [tcl::mathfunc::max {*}$ys]
    }

    # every port is labelled on its spine, or on its one track
    foreach net $portnets {
        if {[dict exists $spinexs $net]} {
            set sx [dict get $spinexs $net]
            set y [tcl::mathfunc::max {*}[dict get $spans $net]]
            box values [g $sx]um [g $y]um [g $sx]um [g $y]um
            label $net c metal4
        } else {
            foreach track $tracks {
                if {[dict get $track net] eq $net} {
                    set x [tcl::mathfunc::min {*}[dict get $track xs]]
                    set y [dict get $track y]
                    box values [g $x]um [g $y]um [g $x]um [g $y]um
                    label $net c metal3
                    break
                }
            }
        }
    }
    return [expr {$spinex + $index * $spinepitch}]
}

# layout, written to the working folder
# a caller may set cell, blocks and portnets first to draw one block on its own
if {![info exists blocks]} {
    set cell ldo_core
    set blocks {bias stage1 stage2 capacitors}
    set portnets {VIN VSS VREF IBIAS FB VOUT V2 VFF BVI GA GB}
}
units microns
load $cell
drc off

set top 0
set right 0
foreach block [lsearch -all -inline -not $blocks capacitors] {
    lassign [$block 0 [expr {$top + 2}]] top width
    set right [expr {max($right, $width)}]
}
set spinex [expr {$right + 3}]
if {"capacitors" in $blocks} {
    set more [unique [concat {V1 SA SB VOUT} {*}[lmap unit $mim {lrange $unit 2 3}]]]
    set spines [llength [spinenets $more]]
    capacitors [expr {$spinex + $spines * $spinepitch + 4}] -1
}
finish $spinex

select top cell
port makeall
writeall force
gds write $cell.gds
quit -noprompt
