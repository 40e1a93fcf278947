include = "signoff/demo.limits.toml"

[[spec]]
name = "gain_ratio"
figure = "pfdcp.lock_gain_ratio"
max = 1.25
corners = ["tt", "slow", "fast"]
about = "net-charge gain near lock over its large-signal gain"

[[spec]]
name = "pump_mismatch"
figure = "pump.mismatch_pct"
max = 5
unit = "%"
corners = ["tt", "slow", "fast"]
about = "pump: worst mismatch of the samples"
