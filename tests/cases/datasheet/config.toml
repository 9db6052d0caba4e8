include = "tests/cases/datasheet/limits.toml"
name = "case"

[[spec]]
name = "opamp_offset_3sigma"
figure = "stability.offset_mv"
min = -9.5
max = 9.5
unit = "mV"
samples = 10
statistic = "3sigma"
corners = ["tt"]
reason = "mismatch at tt"
about = "op-amp offset, mean less and plus 3 sigma"

[[spec]]
name = "calibration_wrong_decisions"
figure = "calibration.decisions_wrong"
min = 0
max = 0
about = "wrong decisions of the search"
