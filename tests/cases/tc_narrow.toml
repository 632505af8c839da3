cell = "tc_narrow"
inputs = ["A"]
outputs = ["Y"]
max_sites = 4
