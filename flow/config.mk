# Controller through the stock ORFS flow on ihp-sg13g2

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
CELL_LIBRARY := $(FLOW_HOME)/platforms/ihp-sg13g2/lib

export DESIGN_NAME = fentherm_ctrl
export DESIGN_NICKNAME = fentherm_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/fentherm_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/fentherm_ctrl.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the step after it
# reads the constraints under this name.
export FENTHERM_SDC = $(SDC_FILE)

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(PROJECT_DIR)/flow/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the clock nets too, so the leaf clusters
# stay at 8 sinks and the root gets buffers along its run.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets follow the built tree, so timing is repaired after the SDC is
# read again with the tree in place rather than inside the clock tree step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl
export OR_SEED = 42

# The flow fills after detailed routing, so we leave out the decap cells, whose
# Metal1 reaches into the row where a route may already run.
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
