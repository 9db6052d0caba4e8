# Case of tests/test_crossings_table.py: a configuration that includes a limits file
include = "tests/cases/crossings/limits.toml"

[[spec]]
name = "opamp_pair_headroom"
figure = "stability.pair_vds_margin_v"
min = 0.1
unit = "V"
