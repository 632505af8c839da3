cell = "tc_bad_recipe"
inputs = ["A"]
outputs = ["Y"]
max_sites = four
