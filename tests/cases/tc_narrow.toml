cell = "tc_narrow"
inputs = ["A"]
outputs = ["Y"]
max_sites = 4
# the least width that routed when searched with the tests' counts, 3 sites proved infeasible
sites = 4
