cell = "tc_bad_line"
inputs = ["A"]
outputs = ["Y"]
widest_finger = 1.12
max_sites = 4
