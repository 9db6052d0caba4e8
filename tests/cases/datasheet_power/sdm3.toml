include = "tests/cases/datasheet_power/corners.toml"

[[spec]]
name = "modulator3_power"
figure = "modulator3.power_mw"
corners = ["tt"]
reason = "case"
stretch = true
unit = "mW"

[[spec]]
name = "modulator3_supply_opamp1"
figure = "modulator3.supply_opamp1_ua"
corners = ["tt"]
reason = "case"
stretch = true
unit = "uA"

[[spec]]
name = "modulator3_power_opamp1"
figure = "modulator3.power_opamp1_uw"
corners = ["tt"]
reason = "case"
stretch = true
unit = "uW"

[[spec]]
name = "modulator3_supply_opamp2"
figure = "modulator3.supply_opamp2_ua"
corners = ["tt"]
reason = "case"
stretch = true
unit = "uA"

[[spec]]
name = "modulator3_power_opamp2"
figure = "modulator3.power_opamp2_uw"
corners = ["tt"]
reason = "case"
stretch = true
unit = "uW"

[[spec]]
name = "modulator3_supply_dac_refn"
figure = "modulator3.supply_dac_refn_ua"
corners = ["tt"]
reason = "case"
stretch = true
unit = "uA"

[[spec]]
name = "modulator3_power_dac_refn"
figure = "modulator3.power_dac_refn_uw"
corners = ["tt"]
reason = "case"
stretch = true
unit = "uW"

[[spec]]
name = "modulator3_supply_total"
figure = "modulator3.supply_total_ua"
corners = ["tt"]
reason = "case"
stretch = true
unit = "uA"
