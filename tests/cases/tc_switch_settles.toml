# Recipe of tc_switch_settles, the ideal-switch inverter with a pull-up just strong enough to settle, for the characteriser tests only
cell = "tc_switch_settles"
inputs = ["A"]
outputs = ["Y"]

[function]
Y = "!A"
