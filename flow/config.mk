# ----------------------------------------------------------------------
# config.mk   OpenROAD flow settings of fes_ctrl on ihp-sg13g2
# ----------------------------------------------------------------------
FESCHOP_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
FESCHOP_ROOT := $(patsubst %/,%,$(dir $(FESCHOP_FLOW)))

export DESIGN_NAME     = fes_ctrl
export DESIGN_NICKNAME = fes_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FESCHOP_ROOT)/rtl/fes_ctrl.sv
export SDC_FILE      = $(FESCHOP_FLOW)/constraint.sdc

# SDC_FILE is no longer set when the clock tree hook runs
export FESCHOP_SDC   = $(FESCHOP_FLOW)/constraint.sdc

# ---- corners ----
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- floorplan ----
# A fixed core wide enough for one TopMetal stripe of the kit's grid
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export MAKE_TRACKS   = $(FESCHOP_FLOW)/make_tracks.tcl
export PLACE_DENSITY = 0.50

# ---- clock tree ----
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FESCHOP_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# ---- routing ----
export FASTROUTE_TCL = $(FESCHOP_FLOW)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

# ---- run ----
export OR_SEED   = 42
export NUM_CORES = 2
