cell = "tc_nand3"
inputs = ["A", "B", "C"]
outputs = ["Y"]
max_sites = 12
