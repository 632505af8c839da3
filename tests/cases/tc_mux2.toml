cell = "tc_mux2"
inputs = ["A", "B", "S"]
outputs = ["Y"]
max_sites = 24
