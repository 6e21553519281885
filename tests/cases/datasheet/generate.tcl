# writes the variants of values.csv beside this script: the same lines reversed, and one fault each
set folder [file dirname [file normalize [info script]]]

set handle [open [file join $folder values.csv]]
set lines [split [string trimright [read $handle] \n] \n]
close $handle
set header [lindex $lines 0]
set body [lrange $lines 1 end]

proc write_variant {name lines} {
    set handle [open [file join $::folder $name] w]
    puts $handle [join $lines \n]
    close $handle
}

proc replaced {lines old new} {
    set index [lsearch -exact $lines $old]
    if {$index < 0} {
        error "values.csv has no line \"$old\""
    }
    lreplace $lines $index $index {*}$new
}

write_variant values_reversed.csv [concat [list $header] [lreverse $body]]
write_variant values_header.csv [replaced $lines $header row,where,value,unit]
write_variant values_text.csv [replaced $lines {margin,tt cload=0 iload=0,50,deg,schematic} {{margin,tt cload=0 iload=0,fifty,deg,schematic}}]
write_variant values_short.csv [replaced $lines {error,slow_hot vset=1.2,5.0,mV,schematic} {{error,slow_hot vset=1.2,5.0,mV}}]
write_variant values_unknown.csv [concat $lines [list undershoot,tt,167,mV,schematic]]
write_variant values_unpending.csv [lsearch -all -inline -not -glob $lines error,*]
write_variant values_one_bound.csv [replaced $lines {offset,"tt vset=1.2, 3sigma of 30 samples",15,mV,schematic} {}]
