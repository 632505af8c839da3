cell = "tc_wide_inv"
inputs = ["A"]
outputs = ["Y"]
widest_finger = 1.71
max_sites = 4
# the least width that routed when searched with the tests' counts, 3 sites proved infeasible
sites = 4
