cell = "tc_oai21"
inputs = ["A", "B", "C"]
outputs = ["Y"]
max_sites = 12
