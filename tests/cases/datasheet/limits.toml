kind = "models"
kit = "sky130"

[models]
no_liberty = "test case"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.7
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.9
temp = 85

[[spec]]
name = "sndr_peak"
figure = "model.sndr_peak_db"
min = 60
unit = "dB"
about = "peak SNDR, model"

[[spec]]
name = "opamp_ugf"
figure = "stability.ugf_mhz"
min = 60
unit = "MHz"
corners = ["ss_cold"]
reason = "slow and cold only"
about = "unity-gain frequency"

[[spec]]
name = "opamp_pm"
figure = "stability.pm_deg"
min = 55
unit = "deg"
about = "phase margin"

[[spec]]
name = "f0_error_mismatch"
figure = "calibration.f0_error_pct"
min = -5
max = 5
unit = "%"
samples = 10
about = "resonance error over mismatch samples"

[[spec]]
name = "bias_startup"
figure = "bias.startup_ratio"
min = 0.95
max = 1.05
about = "start-up ratio"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
min = 0
max = 0
corners = ["tt"]
reason = "RTL only"
about = "failed checks of the logic bench"
