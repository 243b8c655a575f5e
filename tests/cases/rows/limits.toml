# Rows for the row table tests

[[bench]]
name = "system"
minutes = 120

[[spec]]
name = "power"
figure = "system.power_uw"
min = 5
unit = "uW"

[[spec]]
figure = "flip_pair.node_min_v"
min = -0.7
name = "node_low_timeout"
