kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "swing"
figure = "osc.out_pp_v"
min = 0.4
unit = "V"

[[spec]]
name = "current"
figure = "osc.idd_ma"
max = 2.4
unit = "mA"
corners = ["tt"]
reason = "bounded at the typical corner only"

[[spec]]
name = "ratio"
figure = "negres.ratio"
min = 3.0
corners = ["ss_cold", "ss_hot"]
samples = 4

[[spec]]
name = "reversals"
figure = "trim.reversals"
max = 0
samples = 3

[[spec]]
name = "trimmed"
figure = "model.trim_error_ppm"
max = 30
unit = "ppm"
corners = ["tt", "ss_hot", "ff_cold"]
at = {temp = 25, vdd = 1.2}

[[spec]]
name = "drift"
figure = "drift.ppm"
max = 50
unit = "ppm"
stretch = true
