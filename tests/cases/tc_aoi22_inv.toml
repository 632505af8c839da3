cell = "tc_aoi22_inv"
inputs = ["A", "B", "C", "D"]
outputs = ["Y", "Z"]
max_sites = 16
# Metal2 along the tracks only: explored with horizontal Metal2 too, no width up to 16 sites routed,
# against 9 sites without it (doc/generator.rst, Routing room)
horizontal_metal2 = false
