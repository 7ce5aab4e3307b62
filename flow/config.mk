# ============================================================================
# config.mk  OpenROAD flow settings of the sequencer
# ============================================================================

# LILSTEP_ROOT is given by flow/run.py on the make command line.

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

# ---- Sources -----------------------------------------------------------------

export VERILOG_FILES        = $(LILSTEP_ROOT)/rtl/sequencer.sv
export VERILOG_INCLUDE_DIRS = $(LILSTEP_ROOT)/rtl
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(LILSTEP_ROOT)/flow/sequencer.sdc

# ---- Corners -----------------------------------------------------------------

# The flow repairs every corner listed here, not only the typical one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- Floorplan and placement -------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cells' 0.48 by 0.42 um grid.
export MAKE_TRACKS = $(LILSTEP_ROOT)/flow/tracks.tcl

# ---- Clock tree and repair ---------------------------------------------------

# Liberty's fanout limit of 8 holds on the clock tree as well.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Hold is repaired to 0.1 ns so that the final extraction keeps it positive.
export HOLD_SLACK_MARGIN = 0.10

# ---- Routing and fill --------------------------------------------------------

export FASTROUTE_TCL = $(LILSTEP_ROOT)/flow/fastroute.tcl

# The fill is placed after detailed routing, so it takes the fillers alone.
# The decaps hold Metal1 shapes that the router never saw.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
