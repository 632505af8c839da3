cell = "tc_mix"
inputs = ["A"]
outputs = ["Y"]
max_sites = 4
