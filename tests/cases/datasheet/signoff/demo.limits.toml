[[spec]]
name = "loop_bandwidth"
figure = "model.fc_mhz"
min = 4
unit = "MHz"
corners = ["tt", "slow", "fast"]
about = "model: loop crossover"
