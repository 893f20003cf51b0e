# Citmora encoder through the stock OpenROAD-flow-scripts flow on IHP SG13G2.
# flow/run_flow.tcl passes this file as DESIGN_CONFIG; paths count from it.

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
CELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = encoder
export DESIGN_NICKNAME = encoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/encoder.sv
export SDC_FILE = $(FLOW_DIR)/constraints.sdc
# Yosys reads the SystemVerilog with its built-in slang front end, as
# scripts/synth_encoder.tcl does.
export SYNTH_HDL_FRONTEND = slang

# The kit's own Liberty views, not the platform's older copies. The flow repairs
# both corners, not only the typical one that synthesis maps to.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(CELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(CELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
# Hold is repaired 0.1 ns past zero, so that the final extraction's small
# differences from the flow's estimates do not leave a miss.
export HOLD_SLACK_MARGIN = 0.1

# Synthesis leaves 17 cells (441 um2, seven registers). The platform's supply grid
# needs a core at least 56 um wide for its TopMetal1 straps (75.6 um pitch, 13.6 um
# offset, else PDN-0185): 16 rows of 3.78 um by 126 sites of 0.48 um, inside the
# platform's 17.5 um margin for the rings.
export DIE_AREA = 0 0 95.04 94.5
export CORE_AREA = 17.28 17.01 77.76 77.49
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cells' 0.48 um by 0.42 um grid; global routing
# keeps 30% of each layer back.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too: eight sinks to a leaf
# buffer at most, and a buffer every 100 um from the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without the platform's decap cells, as served on IHP ('signoff help closing').
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
