# writes the model extraction's test records: tclsh tests/cases/model/generate.tcl
set here [file dirname [file normalize [info script]]]
set pi [expr {acos(-1)}]

proc write {name header rows} {
    set handle [open [file join $::here $name] w]
    puts $handle $header
    foreach row $rows {
        puts $handle [join [lmap value $row {format %.10g $value}] " "]
    }
    close $handle
}

# pass device: is 0.6 mA, vt 0.6 V, nut 40 mV
set rows {}
for {set step 0} {$step <= 1500} {incr step} {
    set volts [expr {$step * 1e-3}]
    set x [expr {($volts - 0.6) / 0.08}]
    set f [expr {max($x, 0) + log(1 + exp(-abs($x)))}]
    lappend rows [list $volts [expr {0.6e-3 * $f * $f}]]
}
write ekv_curve.txt "gate current" $rows

# the same with leakage that falls below a nanoampere, as the fast cold corner shows
set leaky [lreplace $rows 1 1 [list [lindex $rows 1 0] 1e-12]]
set leaky [lreplace $leaky 0 0 [list 0.0 3e-10]]
write ekv_leaky.txt "gate current" $leaky

# drive: gain 3.5, time constant 0.5 us, 20 points a decade
set rows {}
for {set step 0} {$step <= 100} {incr step} {
    set frequency [expr {1e3 * 10 ** ($step / 20.0)}]
    set wt [expr {2 * $pi * $frequency * 0.5e-6}]
    set scale [expr {3.5 / (1 + $wt * $wt)}]
    lappend rows [list $frequency [expr {$scale * $wt * $wt}] [expr {$scale * $wt}]]
}
write ac_highpass.txt "frequency drive_re drive_im" $rows
write ac_no_im.txt "frequency drive_re" [lmap row $rows {lrange $row 0 1}]
set garbled [lreplace $rows 40 40 [list [lindex $rows 40 0] 1.2.3 0.5]]
set handle [open [file join $here ac_text.txt] w]
puts $handle "frequency drive_re drive_im"
foreach row $garbled {
    puts $handle [join $row " "]
}
close $handle
write ac_empty.txt "frequency drive_re drive_im" {}

# booster a: 17 uA standing, gmt 400 uS, ka 7 mA/V2, 12 pF at its source, 0.3 V gate step in 1 ns at 100 ns
set isa 17e-6
set source 0.0
set rows {}
set dt 1e-12
for {set step 0} {$step <= 300000} {incr step} {
    set time [expr {$step * $dt}]
    set gate [expr {$time < 100e-9 ? 0.0 : ($time < 101e-9 ? 0.3 * ($time - 100e-9) / 1e-9 : 0.3)}]
    set delta [expr {$gate - $source}]
    set current [expr {$delta >= 0 ? $isa + 400e-6 * $delta + 7e-3 * $delta * $delta : $isa * pow(max(1 + 400e-6 * $delta / (2 * $isa), 0), 2)}]
    if {$step % 100 == 0} {
        lappend rows [list $time $current]
    }
    set source [expr {$source + ($current - $isa) * $dt / 12e-12}]
}
write booster_step.txt "time booster" $rows

# stage 2 over its range: -11 to 30 uA, and one sweep that stops short
set rising {}
set short {}
for {set step -200} {$step <= 200} {incr step} {
    set volts [expr {0.5 + $step * 1e-4}]
    set current [expr {-11e-6 + 41e-6 * 0.5 * (1 + tanh($step / 20.0))}]
    lappend rising [list $volts $current]
    lappend short [list $volts [expr {-11e-6 + 41e-6 * 0.5 * (1 + tanh($step / 200.0))}]]
}
write stage2_rising.txt "fb_volts v2_current" $rising
write stage2_falling.txt "fb_volts v2_current" [lreverse $rising]
write stage2_short.txt "fb_volts v2_current" $short
