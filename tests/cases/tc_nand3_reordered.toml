cell = "tc_nand3_reordered"
inputs = ["A", "B", "C"]
outputs = ["Y"]
max_sites = 12
