# paths count from this file's folder, so DESIGN_CONFIG must be absolute
RSB_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME     = rsb_ctrl
export DESIGN_NICKNAME = rsb_ctrl
export PLATFORM        = ihp-sg13g2

# design sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(RSB_FLOW)/../rtl/rsb_ctrl.sv
export SDC_FILE           = $(RSB_FLOW)/rsb_ctrl.sdc

# timing corners
# both ends of the supply and temperature range, since the stock flow repairs one corner alone
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# die and core area
# the core is sized for the stock power grid's ring and straps, not for the few cells
export DIE_AREA  = 0 0 96.48 98.28
export CORE_AREA = 18.24 18.9 78.24 79.38
export PLACE_DENSITY = 0.60

# routing tracks
export MAKE_TRACKS   = $(RSB_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(RSB_FLOW)/fastroute.tcl

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
