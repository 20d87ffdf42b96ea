# ----------------------------------------------------------------------------
# config.mk  ORFS design settings of the sequencer
# ----------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# ---------------------------------------------------------------- design
export DESIGN_NAME     = popsca_ctrl
export DESIGN_NICKNAME = popsca_ctrl
export PLATFORM        = ihp-sg13g2

export RTL_FILE           ?= $(FLOW_DIR)/../rtl/popsca_ctrl.sv
export VERILOG_FILES       = $(RTL_FILE)
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(FLOW_DIR)/constraint.sdc

# The platform's map file gives OPENROAD_CLKGATE, which the controller's
# clock gate instantiates, the kit's sg13g2_lgcp_1 under this define and a
# plain wire without it.
export VERILOG_DEFINES     = -D OPENROAD_CLKGATE

# ---------------------------------------------------------------- corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---------------------------------------------------------------- floorplan
# The power ring needs a core of at least 100 um, 20 um inside the die. The
# core is sized for the controller at about 40 % utilisation.
export DIE_AREA    = 0 0 170 170
export CORE_AREA   = 20 20 150 150
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# ---------------------------------------------------------------- clock tree
# Liberty limits every net to a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---------------------------------------------------------------- repair
# Hold is repaired with 0.1 ns to spare, because the fast corner is timed
# afterwards with 12 % less wire capacitance than the flow extracts.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# ---------------------------------------------------------------- route
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED       = 1

# Decap cells break rule M1.b in the kit's DRC, so rows are filled with
# fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
