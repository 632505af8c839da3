cell = "tc_maj3"
inputs = ["A", "B", "C"]
outputs = ["Y"]
max_sites = 24
