#!/usr/bin/env tclsh
# xschem exits 1 without a netlist when HOME has no .xschem folder, so one is made first.

set root [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root build netlist]
set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]

file mkdir $output [file join $::env(HOME) .xschem]
if {![file exists $rcfile]} {
    puts stderr "error: no xschemrc at $rcfile"
    exit 1
}

set schematics [lsort [glob -nocomplain -directory [file join $root xschem] *.sch]]
if {![llength $schematics]} {
    puts stderr "error: no schematics in xschem/"
    exit 1
}

foreach schematic $schematics {
    set cell [file rootname [file tail $schematic]]
    set netlist [file join $output $cell.spice]
    file delete $netlist

    # undo in memory avoids clashes between xschem runs that start together
    if {[catch {exec xschem -n -s -q -x --rcfile $rcfile \
            --tcl {set top_is_subckt 1; set undo_type memory} \
            -o $output -N $cell.spice $schematic 2>@1} message]} {
        puts stderr "error: xschem failed on $schematic: $message"
        exit 1
    }

    # every cell must come out as one complete subcircuit
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt $cell " $text] || ![regexp -line {^\.ends} $text]} {
        puts stderr "error: $netlist holds no complete subcircuit $cell"
        exit 1
    }
    puts "netlisted $cell"
}

# the drawn core's schematic view: its leaf blocks and the hand-written composite in one file
# the estimated wire loads are left out, since extraction supplies the real ones and lvs refuses them
set core [file join $output ldo_core.spice]
set handle [open $core w]
puts $handle "* ldo_core schematic view, written by scripts/netlist.tcl from the leaf netlists and spice/ldo_core.spice"
foreach part [list [file join $output bias.spice] [file join $output stage1.spice] \
        [file join $output stage2.spice] [file join $output hold.spice] \
        [file join $output pulldown.spice] [file join $output release.spice] [file join $output standing.spice] \
        [file join $root spice ldo_core.spice]] {
    set source [open $part]
    foreach line [split [string trimright [read $source]] \n] {
        if {![regexp -nocase {^x\S+\s.*\scparasitic\s} $line]} {
            puts $handle $line
        }
    }
    close $source
}
close $handle
puts "composed ldo_core"
