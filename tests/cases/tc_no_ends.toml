cell = "tc_no_ends"
inputs = ["A"]
outputs = ["Y"]
widest_finger = 1.12
max_sites = 4
