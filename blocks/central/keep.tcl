# eliminate_dead_logic keeps only one driver of a net with several, which would take all but one
# bus driver and its input chain out of the block, so every instance is kept through the floorplan
set_dont_touch [get_cells *]
