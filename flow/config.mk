# rsb_ctrl through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2); flow/flow.sh runs it:
#     make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=... NUM_CORES=2
# The paths below count from this file's folder, which flow.sh passes as an absolute DESIGN_CONFIG.
RSB_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME     = rsb_ctrl
export DESIGN_NICKNAME = rsb_ctrl
export PLATFORM        = ihp-sg13g2

# SystemVerilog read by yosys's built-in slang frontend
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(RSB_FLOW)/../rtl/rsb_ctrl.sv
export SDC_FILE           = $(RSB_FLOW)/rsb_ctrl.sdc

# Timed and repaired at both ends of the IP's range (1.08-1.32 V, 0-105 C): the slow library
# (1.08 V, 125 C) and the fast one (1.32 V, -40 C); without CORNERS the stock flow repairs one
# corner. The repairs aim 50 ps beyond zero slack.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# A few cells in a 60.0 x 60.48 um core (125 sites by 16 rows), sized for the stock grid: its
# ring (TopMetal1 and TopMetal2, 4.5 um off the core, two 5 um rings 2 um apart) takes 16.5 um
# around the core (margin here 18.2 and 18.9 um), and its straps start 13.6 um into the core.
# With a 34.56 um wide core the flow stopped at floorplan: PDN-0185, "total strap width 40.0 um
# and offset 13.6 um" on TopMetal1.
export DIE_AREA  = 0 0 96.48 98.28
export CORE_AREA = 18.24 18.9 78.24 79.38
export PLACE_DENSITY = 0.60

# Tracks on the cells' grid (0.48 um sites across, 0.42 um rows of the 3.78 um cell height)
export MAKE_TRACKS   = $(RSB_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(RSB_FLOW)/fastroute.tcl

# Fillers only: no decap cells in the fill after routing (sign-off's closing notes, ihp-sg13g2)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
