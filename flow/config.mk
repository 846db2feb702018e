# ============================================================================
# config.mk   ORFS configuration of havcap_logic
# ============================================================================
export DESIGN_NAME     = havcap_logic
export DESIGN_NICKNAME = havcap_logic
export PLATFORM        = ihp-sg13g2

# Sources
# havcap_cosim is the d_cosim wrapper and is left out of the netlist.
HAVCAP_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
HAVCAP_RTL_DIR  := $(abspath $(HAVCAP_FLOW_DIR)/../rtl)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(HAVCAP_RTL_DIR)/havcap_seq.sv \
                            $(HAVCAP_RTL_DIR)/havcap_range.sv \
                            $(HAVCAP_RTL_DIR)/havcap_logic.sv
export SDC_FILE           = $(HAVCAP_FLOW_DIR)/constraint.sdc

# Timing corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The kit's power ring needs a core of about 100 um, 20 um inside the die.
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.40

# Clock tree
# Liberty's fanout limit of 8 holds on the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# Decap cells break the kit's rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED    = 1
export MAKE_TRACKS   = $(HAVCAP_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(HAVCAP_FLOW_DIR)/fastroute.tcl
