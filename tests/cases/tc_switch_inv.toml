# Recipe of tc_switch_inv, the ideal-switch inverter, for the characteriser tests only
cell = "tc_switch_inv"
inputs = ["A"]
outputs = ["Y"]

[function]
Y = "!A"
