set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set argv0 tests/reach.test.tcl
source benches/reach.tcl
set card [slurp tests/cases/reach/card.spice]

source [file join $root tests harness.tcl]

proc entry {card name} {
    if {![regexp -line "^\\+ $name=(\\S+)\$" $card -> value]} {
        error "no entry $name"
    }
    return $value
}

case reach_scales_one_entry {
    set scaled [scale_card $card {gda=4}]
    if {abs([entry $scaled gda] - 13.6264) > 1e-3} {
        error "gda = [entry $scaled gda], expected 13.6264"
    }
    foreach name {ga_max ka cp} {
        if {[entry $scaled $name] != [entry $card $name]} {
            error "$name moved to [entry $scaled $name]"
        }
    }
}

case reach_scales_down_and_in_any_order {
    set first [scale_card $card {cp=0.75 ka=8}]
    set second [scale_card $card {ka=8 cp=0.75}]
    if {$first ne $second} {
        error "the order of the changes moves the card"
    }
    if {abs([entry $first cp] - 1.04902e-11) > 1e-15 || abs([entry $first ka] - 0.0327523) > 1e-6} {
        error "cp = [entry $first cp], ka = [entry $first ka]"
    }
}

case reach_keeps_the_card_without_changes {
    if {[scale_card $card {}] ne $card} {
        error "the card changed"
    }
}

case reach_rejects_an_unknown_name {
    fails "0 entries gdx" {scale_card $card {gdx=2}}
}

case reach_rejects_a_prefix_of_a_name {
    fails "0 entries ga" {scale_card $card {ga=2}}
}

case reach_rejects_a_repeated_entry {
    fails "2 entries gda" {scale_card "$card\n+ gda=1" {gda=2}}
}

case reach_rejects_a_garbled_factor {
    fails "not a number" {scale_card $card {gda=two}}
}

case reach_rejects_a_negative_factor {
    fails "must be positive" {scale_card $card {gda=-2}}
}

case reach_rejects_a_change_without_factor {
    fails "NAME=FACTOR" {scale_card $card {gda}}
}

case reach_rejects_a_garbled_card {
    fails "not a number" {scale_card ".model ldo_va ldo_model\n+ gda=3.4x" {gda=2}}
}

case reach_fails_without_a_model_run {
    if {![catch {exec tclsh benches/reach.tcl tests/cases/reach/none/spec/model/tt as_extracted 2>@1} output]} {
        error "no error: $output"
    }
    if {[string first "run the model bench first" $output] < 0} {
        error "unexpected message: $output"
    }
}
