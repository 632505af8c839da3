cell = "tc_fill"
sites = 1
