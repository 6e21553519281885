source [file join [file dirname [file normalize [info script]]] measure.tcl]

front_end {
    if {[llength $argv] < 3 || [llength $argv] > 5} {
        error "usage: tclsh scripts/dropout.tcl FILE VIN_COLUMN VOUT_COLUMN \[VREF_IN\] \[FRACTION\]"
    }
    lassign $argv path input_column output_column reference_input fraction
    set reference_input [expr {$reference_input eq "" ? 1.6 : [parse_positive $reference_input "reference input"]}]
    set fraction [expr {$fraction eq "" ? 0.02 : [parse_positive $fraction fraction]}]
    if {$fraction >= 1} {
        error "fraction $fraction must lie below 1"
    }

    set wave [read_waveform $path]
    set inputs [waveform_column $wave $input_column]
    set outputs [waveform_column $wave $output_column]
    require_points $path $inputs 2

    lassign [dropout_point $inputs $outputs $reference_input $fraction] input output reference_output
    note "reference output [format %.6g $reference_output] V at an input of [format %.6g $reference_input] V"
    figure dropout_mv [expr {($input - $output) * 1000}]
    figure dropout_vin $input
}
