cell = "tc_nor3"
inputs = ["A", "B", "C"]
outputs = ["Y"]
max_sites = 12
