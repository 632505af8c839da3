cell = "tc_tight"
inputs = ["A"]
outputs = ["Y"]
max_sites = 3
