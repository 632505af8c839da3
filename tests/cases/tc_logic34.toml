cell = "tc_logic34"
inputs = ["A", "B", "C", "D", "E"]
outputs = ["Y", "Z"]
widest_finger = 1.12
max_sites = 48

[[pair]]
devices = ["XMN13", "XMN14"]
d = 0.43

[[pair]]
devices = ["XMP13", "XMP14"]
d = 0.43
