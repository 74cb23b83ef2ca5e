include = "signoff/demo.limits.toml"

[[bench]]
name = "sweep"
deck = "benches/demo.sp"

[[spec]]
name = "margin"
figure = "sweep.drain_margin_mv"
min = 0
unit = "mV"

[[spec]]
name = "drains_hv"
figure = "sweep.drain_margin_mv"
min = 0
unit = "mV"
corners = ["ss_cold"]
at = {vdd = 1.98}
reason = "a demonstration"

[[spec]]
name = "window"
figure = "sweep.v_node"
min = 0.15
max = 0.30
unit = "V"

[[spec]]
name = "drift"
figure = "sweep.drift_pct"
stretch = true
unit = "%"

[[spec]]
name = "match"
figure = "match.mismatch_pct"
max = 1.0
unit = "%"
samples = 30
statistic = "sigma"
corners = ["tt"]
reason = "a demonstration"
