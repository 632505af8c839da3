cell = "tc_wide_break"
inputs = ["A", "B"]
outputs = ["Y", "Z"]
max_sites = 8
