cell = "tc_aoi211"
inputs = ["A", "B", "C", "D"]
outputs = ["Y"]
max_sites = 16
