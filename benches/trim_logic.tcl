#!/usr/bin/env tclsh
# trim logic testbench in Icarus, from the project root; figures as "name = number"

set sources {rtl/trim.sv model/ldo_dc.sv benches/trim_logic/testbench.sv}
foreach source $sources {
    if {![file exists $source]} {
        puts stderr "error: $source is missing"
        exit 1
    }
}

if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder build/trim_logic
}
file mkdir $folder
set image [file join $folder testbench.vvp]

if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1} message]} {
    puts stderr "error: iverilog: $message"
    exit 1
}
if {[catch {exec vvp -n $image} output]} {
    puts stderr "error: vvp: $output"
    exit 1
}
puts $output

# a run cut short or a figure printed twice or not at all is no result
set lines [split $output \n]
if {[lsearch -exact $lines done] < 0} {
    puts stderr "error: the testbench did not reach its end"
    exit 1
}
foreach figure {failures reset_unknown_outputs} {
    if {[llength [lsearch -all -regexp $lines "^$figure = \[0-9\]+\$"]] != 1} {
        puts stderr "error: $figure is not printed once as a count"
        exit 1
    }
}
