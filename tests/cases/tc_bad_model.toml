cell = "tc_bad_model"
inputs = ["A"]
outputs = ["Y"]
widest_finger = 1.12
max_sites = 4
