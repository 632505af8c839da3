# Recipe of tc_switch_tinv, the ideal-switch three-state inverter, for the characteriser tests only
cell = "tc_switch_tinv"
inputs = ["A", "EN"]
outputs = ["Z"]

[function]
Z = "!A"

[three_state]
Z = "!EN"
