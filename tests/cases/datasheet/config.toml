include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "hold_slack"
figure = "flow.hold_slack_ns"
min = 0
unit = "ns"
corners = ["typical"]
about = "Hold slack of the routed sequencer"
