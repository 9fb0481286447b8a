FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = drusk_seq
export DESIGN_NICKNAME = drusk_seq
export PLATFORM = ihp-sg13g2

# SYNTHESIS
# read_slang keeps the clock gate as a black box, and the project's map file
# places its inverter and AND2 before ABC sees the design.
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/drusk_seq.sv
export VERILOG_TOP_PARAMS = WAIT 12
export ABC_AREA = 1
export SYNTH_HDL_FRONTEND = slang
export SYNTH_BLACKBOXES = drusk_seq_clock_gate
export SYNTH_CANONICALIZE_TCL = $(FLOW_DIR)/clock_gate.tcl
export CLOCK_GATE_MAP = $(PROJECT_ROOT)/scripts/drusk_seq_clock_gate_map.v
export POST_SYNTH_TCL = $(FLOW_DIR)/clock_gate_check.tcl

# CONSTRAINTS
# The flow unsets SDC_FILE after synthesis, so the hooks read FLOW_SDC.
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export FLOW_SDC = $(FLOW_DIR)/constraint.sdc

# LIBERTY
# The kit's views at every corner; the slow and fast ones drive the repairs.
export LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export TYP_LIB_FILES = $(LIB_FILES)
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# Fillers go in before detailed routing, without decap cells, and the stock
# step after routing is left empty.
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
export FLOW_FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export FILL_CELLS =
