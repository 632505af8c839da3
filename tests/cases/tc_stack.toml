cell = "tc_stack"
inputs = ["A"]
outputs = ["Y"]
widest_finger = 1.12
max_sites = 5
# the least width, where the search with the tests' counts starts
sites = 4

[[pair]]
devices = ["XMN1", "XMN2"]
d = 0.43

[[pair]]
devices = ["XMP1", "XMP2"]
d = 0.43
