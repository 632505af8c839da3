cell = "tc_oai22"
inputs = ["A", "B", "C", "D"]
outputs = ["Y"]
max_sites = 16
