# Recipe of tc_switch_stuck, the inverter stand-in that never switches, for the characteriser tests only
cell = "tc_switch_stuck"
inputs = ["A"]
outputs = ["Y"]

[function]
Y = "!A"
