cell = "tc_inv"
inputs = ["A"]
outputs = ["Y"]
widest_finger = 1.12
max_sites = 4
