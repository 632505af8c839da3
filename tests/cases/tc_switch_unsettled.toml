# Recipe of tc_switch_unsettled, the ideal-switch inverter with a pull-up just too weak to settle, for the characteriser tests only
cell = "tc_switch_unsettled"
inputs = ["A"]
outputs = ["Y"]

[function]
Y = "!A"
