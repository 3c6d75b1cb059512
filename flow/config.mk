# ---------------------------------------------------------------------------
# config.mk  ORFS settings of the restore sequencer
# ---------------------------------------------------------------------------

export DESIGN_NAME            = restore_seq
export PLATFORM               = ihp-sg13g2

export VERILOG_FILES          = $(DESIGN_DIR)/../rtl/restore_seq.sv
export SDC_FILE               = $(DESIGN_DIR)/restore_seq.sdc
export SYNTH_HDL_FRONTEND     = slang

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN      = 0.1

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION       = 30
export PLACE_DENSITY          = 0.60
export MAKE_TRACKS            = $(DESIGN_DIR)/make_tracks.tcl

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the clock too
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# Repair after the tree waits for the port budgets of the built tree. The
# hook reads the SDC again, under a name of its own because SDC_FILE is
# erased by that stage.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export RESTORE_SDC_FILE       = $(SDC_FILE)

# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

export FASTROUTE_TCL          = $(DESIGN_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL   = $(DESIGN_DIR)/pre_route.tcl

# Decap cells are left out of the fill
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
