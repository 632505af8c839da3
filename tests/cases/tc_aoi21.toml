cell = "tc_aoi21"
inputs = ["A", "B", "C"]
outputs = ["Y"]
max_sites = 12
