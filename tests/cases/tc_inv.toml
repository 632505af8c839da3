cell = "tc_inv"
inputs = ["A"]
outputs = ["Y"]
widest_finger = 1.12
max_sites = 4
# the least width, which routed when searched with the tests' counts
sites = 3
