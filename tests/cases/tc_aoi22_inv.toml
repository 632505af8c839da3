cell = "tc_aoi22_inv"
inputs = ["A", "B", "C", "D"]
outputs = ["Y", "Z"]
max_sites = 16
