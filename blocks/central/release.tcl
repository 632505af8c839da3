# dont-touch instances miss the power grid's global connections, so the floorplan lets them go
unset_dont_touch [get_cells *]
