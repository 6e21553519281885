include = "tests/cases/datasheet/limits.toml"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.6
temp = 125

[[cell]]
name = "ldo_core"
layout = "build/layout/ldo_core.gds"

[[spec]]
name = "overshoot"
figure = "loadstep.overshoot_mv"
max = 150
unit = "mV"
about = "overshoot"
out_of_reach = ["attempt-1.rst", "attempt-2.rst", "attempt-3.rst"]

[[bench]]
name = "trim_logic"
command = "tclsh benches/trim_logic.tcl"
no_corners = "it runs in Icarus"

[[spec]]
name = "logic"
figure = "trim_logic.failures"
max = 0
unit = "count"
about = "failed checks"
corners = ["tt"]
