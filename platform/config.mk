# RH cells on IHP SG13G2: an ORFS platform of our own cells, copied to build/platform by rhcells.platform
export PROCESS = ihp-sg13g2
KIT_PLATFORM = $(FLOW_HOME)/platforms/ihp-sg13g2

# technology from the kit's platform, read in place
export TECH_LEF = $(KIT_PLATFORM)/lef/sg13g2_tech.lef
export KLAYOUT_TECH_FILE = $(KIT_PLATFORM)/sg13g2.lyt
export RCX_RULES = $(KIT_PLATFORM)/IHP_rcx_patterns.rules

# our cells only
export SC_LEF = $(PLATFORM_DIR)/lef/rh_sg13g2.lef
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/rh_sg13g2_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/rh_sg13g2_slow_1p08V_125C.lib
export LIB_FILES ?= $(TYP_LIB_FILES)
export GDS_FILES = $(PLATFORM_DIR)/gds/rh_sg13g2.gds

# every cell carries both guard bars, so the rows need no tap or end cap
export FILL_CELLS = rh_fill_8 rh_fill_4 rh_fill_2 rh_fill_1
export MIN_BUF_CELL_AND_PORTS = rh_buf_1 A X
export CTS_BUF_LIST = rh_buf_1
export DONT_USE_CELLS ?=
export ABC_DRIVER_CELL = rh_buf_1
export ABC_LOAD_IN_FF = 6.0
export MATCH_CELL_FOOTPRINT = 1

# floorplan
export PLACE_SITE = RhCoreSite
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl

# place and route
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

# power analysis
export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
