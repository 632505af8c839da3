cell = "tc_one_contact"
inputs = ["A"]
outputs = ["Y"]
max_sites = 4
# the least width, which routed when searched with the tests' counts
sites = 3
