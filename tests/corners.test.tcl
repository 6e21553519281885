set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/corners.tcl
source [file join $root tests harness.tcl]
set scratch [scratch_folder corners]

proc refused {path fragment} {
    if {![catch {read_corners $path} message]} {
        error "read without complaint"
    }
    if {[string first $fragment $message] < 0} {
        error "message lacks \"$fragment\": $message"
    }
}

proc run {script args} {
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    list $status $output
}

# corner reader

set sample {include = "signoff/ldo.limits.toml"

# comment
[[corner]]
name = "slow_cold_high"   # trailing comment
process = "ss"
vdd = 3.6
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[library]
cells = ["bias"]

[[corner]]
name = "plain"
process = "tt"
vdd = 3.3
temp = 27

[[bench]]
name = "regulation"
}

case corners_read {
    set corners [read_corners [write sample.toml $sample]]
    if {[llength $corners] != 2} {
        error "[llength $corners] corners"
    }
    set first [lindex $corners 0]
    foreach {key value} {name slow_cold_high process ss vdd 3.6 temp -40 res wcs cap wcs} {
        if {[dict get $first $key] ne $value} {
            error "$key = [dict get $first $key], expected $value"
        }
    }
}

case corners_typical_passives {
    set second [lindex [read_corners [write sample.toml $sample]] 1]
    if {[dict get $second res] ne "typ" || [dict get $second cap] ne "typ"} {
        error "res [dict get $second res], cap [dict get $second cap]"
    }
}

case corners_bench_rows {
    set rows [bench_corners [write sample.toml $sample]]
    set expected {slow_cold_high mos_ss res_wcs cap_wcs -40 3.6 plain mos_tt res_typ cap_typ 27 3.3}
    if {$rows ne $expected} {
        error "rows $rows"
    }
}

case corners_refuse_params {
    refused [write params.toml "\[\[corner\]\]\nname = \"x\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = 27\nparams = {a = 1}\n"] "not supported"
}

case corners_refuse_process {
    refused [write process.toml "\[\[corner\]\]\nname = \"x\"\nprocess = \"typical\"\nvdd = 3.3\ntemp = 27\n"] "process typical"
}

case corners_refuse_passive {
    refused [write passive.toml "\[\[corner\]\]\nname = \"x\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = 27\nres = \"high\"\n"] "res high"
}

case corners_refuse_missing_supply {
    refused [write supply.toml "\[\[corner\]\]\nname = \"x\"\nprocess = \"tt\"\ntemp = 27\n"] "lacks vdd"
}

case corners_refuse_text_supply {
    refused [write text.toml "\[\[corner\]\]\nname = \"x\"\nprocess = \"tt\"\nvdd = high\ntemp = 27\n"] "vdd needs"
}

case corners_refuse_none {
    refused [write none.toml "\[library\]\ncells = \[\"bias\"\]\n"] "no \[\[corner\]\]"
}

case corners_names {
    lassign [run scripts/corners.tcl [write sample.toml $sample]] status output
    if {$status || $output ne "slow_cold_high,plain"} {
        error "exit $status: $output"
    }
}

case corners_crossings_config {
    lassign [run scripts/corners.tcl benches/crossings.toml] status output
    if {$status || [llength [split $output ,]] != 6} {
        error "exit $status: $output"
    }
}

file delete -force $scratch
