# central block: every row cell of signoff/central.toml, on our platform
export DESIGN_NAME = central
export DESIGN_NICKNAME = central
export PLATFORM = ihp-sg13g2

export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/central.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# The core's corner sits on 3.36 um, a multiple of both the 0.48 um site and the 0.42 um Metal1
# pitch, so the cells' pins land on the block's tracks. Rows are 5.04 um.
export DIE_AREA = 0 0 110.88 110.88
export CORE_AREA = 20.16 20.16 90.72 90.72

# the bus has many drivers and the set has no tie cell
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_BUFFER_PORTS = 1

export PLACE_DENSITY = 0.55
export OR_SEED = 1

# every instance of the netlist comes through the floorplan (keep.tcl says why)
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/keep.tcl
export POST_FLOORPLAN_TCL = $(BLOCK_DIR)/release.tcl

# Timing-driven placement starts by removing every buffer, and the netlist's buffers are part of
# the circuit. The block's timing is not judged, so placement is driven by wire length only.
export REMOVE_ABC_BUFFERS = 0
export GPL_TIMING_DRIVEN = 0
