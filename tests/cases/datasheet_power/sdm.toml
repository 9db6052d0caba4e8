include = "tests/cases/datasheet_power/corners.toml"

[[spec]]
name = "power"
figure = "modulator.power_mw"
corners = ["tt"]
reason = "case"
stretch = true
unit = "mW"

[[spec]]
name = "supply_opamp"
figure = "modulator.supply_opamp_ua"
corners = ["tt"]
reason = "case"
stretch = true
unit = "uA"

[[spec]]
name = "power_opamp"
figure = "modulator.power_opamp_uw"
corners = ["tt"]
reason = "case"
stretch = true
unit = "uW"

[[spec]]
name = "supply_dac_refn"
figure = "modulator.supply_dac_refn_ua"
corners = ["tt"]
reason = "case"
stretch = true
unit = "uA"

[[spec]]
name = "power_dac_refn"
figure = "modulator.power_dac_refn_uw"
corners = ["tt"]
reason = "case"
stretch = true
unit = "uW"

[[spec]]
name = "supply_total"
figure = "modulator.supply_total_ua"
corners = ["tt"]
reason = "case"
stretch = true
unit = "uA"
