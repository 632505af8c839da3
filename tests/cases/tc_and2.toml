cell = "tc_and2"
inputs = ["A", "B"]
outputs = ["Y"]
max_sites = 12
