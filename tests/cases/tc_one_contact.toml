cell = "tc_one_contact"
inputs = ["A"]
outputs = ["Y"]
max_sites = 4
