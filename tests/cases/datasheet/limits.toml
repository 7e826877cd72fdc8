# Made-up rows for the datasheet table's tests
[[spec]]
name = "error"
figure = "pfdcp.error_ps"
max = 50
unit = "ps"
about = "Error"

[[spec]]
name = "range"
figure = "vco.f_high_ghz"
min = 1.536
unit = "GHz"
about = "Top"

[[spec]]
name = "window"
figure = "model.bandwidth_mhz"
min = 1.5
max = 4
unit = "MHz"
about = "Bandwidth"

[[spec]]
name = "mismatch"
figure = "pfdcp.error_ps"
max = 50
unit = "ps"
samples = 20
corners = ["tt"]
about = "Error with mismatch"

[[spec]]
name = "unrun"
figure = "flow.setup_slack_slow_ns"
min = 0
unit = "ns"
corners = ["tt"]
about = "Slack"
