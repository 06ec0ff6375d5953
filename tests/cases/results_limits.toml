# Limits for the results table's tests
[[spec]]
name = "gain"
figure = "ac.gain"
min = 8.0
max = 12.0
unit = "kOhm"

[[spec]]
name = "error"
figure = "relief.error"
min = 0.0
max = 10.0
unit = "%"

[[spec]]
name = "margin"
figure = "stability.margin"
min = 45.0
unit = "deg"

[[spec]]
name = "slack"
figure = "flow.slack"
min = 0.0
unit = "ns"
