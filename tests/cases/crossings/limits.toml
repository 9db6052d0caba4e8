# Case of tests/test_crossings_table.py
[[spec]]
name = "opamp_ugf"
figure = "stability.ugf_mhz"
min = 60
unit = "MHz"
corners = ["ss_cold"]
reason = "case"

[[spec]]
name = "opamp_pm"
figure = "stability.pm_deg"
min = 55
unit = "deg"
