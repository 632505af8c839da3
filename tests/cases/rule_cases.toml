# The routing rules' limit cases, drawn by tests/rule_cases.py into build/rule-cases, for the kit's
# DRC, abutment, LVS and LEF checks alone: signoff run tests/cases/rule_cases.toml --only drc,abutment,lvs,lef
include = "signoff/central.limits.toml"

[library]
cells = ["tc_room_edge_via", "tc_room_pad_space", "tc_room_strip_slot", "tc_room_rail_strip", "tc_room_across_one_row", "tc_room_across_two_rows"]
layout = "build/rule-cases/gds/{cell}.gds"
schematic = "build/rule-cases/cells/{cell}.spice"
lef = ["build/rule-cases/lef/{cell}.lef", "views/lef/rh_site.lef"]
