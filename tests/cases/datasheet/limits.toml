kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.6
temp = 125

[[spec]]
name = "error"
figure = "regulation.error_mv"
max = 15
unit = "mV"
about = "worst |VOUT - VSET|"
at = { vset = [1.2, 1.0] }

[[spec]]
name = "margin"
figure = "stability.phase_margin_deg"
min = 45
unit = "deg"
about = "phase margin"
at = { iload = [0, 2e-2], cload = [0, 1e-10] }

[[spec]]
name = "offset"
figure = "error.vout_error_mv"
min = -15
max = 15
unit = "mV"
about = "untrimmed error"
samples = 30
statistic = "3sigma"
at = { vset = 1.2 }

[[spec]]
name = "rejection"
figure = "psr.psr_db"
min = 45
unit = "dB"
about = "supply rejection"
stretch = true

[[spec]]
name = "agreement"
figure = "model.undershoot_error_pct"
max = 20
unit = "%"
about = "model against transistors"
corners = ["tt"]
reason = "typical corner"
