cell = "tc_nand4"
inputs = ["A", "B", "C", "D"]
outputs = ["Y"]
max_sites = 16
