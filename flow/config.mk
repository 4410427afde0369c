# Yamber-Tx logic (rtl/, top pll_logic) through the kit's stock OpenROAD-flow-scripts on
# ihp-sg13g2. Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG; flow/run.sh runs it with
# WORK_HOME under build/flow.
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)
LIB_DIR  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = pll_logic
export DESIGN_NICKNAME = pll_logic
export PLATFORM        = ihp-sg13g2

# the sources in the order of rtl/pll_logic.f (package first), read by yosys' read_slang
export VERILOG_FILES      = $(addprefix $(RTL_DIR)/,$(shell cat $(RTL_DIR)/pll_logic.f))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The kit's own Liberty: repair and timing at slow (1.08 V, 125 C) and fast (1.32 V,
# -40 C); synthesis and power at typical (1.20 V, 25 C).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)
# setup and hold repaired to 0.1 ns over the 5 % derate, so that the routed slack keeps some
# margin
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# About 3,200 cells (550 registers) after synthesis: a loosely placed core of 146,000 um2
# (a 419 um square die), so that routing is quick and clean.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the clock tree too: leaves in clusters of 8 at most,
# buffers at most 100 um apart from the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y, Metal1 to Metal5) and a layer
# adjustment of 0.3; the platform's own tracks miss the grid.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Filler only, no decap cells, placed before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Antenna repair after detailed routing, up to 5 rounds.
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5

# Two threads: the flow shares the machine with the ngspice runs.
export NUM_CORES = 2
