include = "signoff/demo.limits.toml"

[[spec]]
name = "gain_ratio"
figure = "pfdcp.lock_gain_ratio"
max = 1.25
corners = ["tt", "slow", "fast"]
about = "net-charge gain near lock over its large-signal gain"
