cell = "tc_xor2"
inputs = ["A", "B"]
outputs = ["Y"]
max_sites = 24
