# AARDEC logic on sg13g2_stdcell
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = aardec_logic
export DESIGN_NICKNAME = aardec_logic
export PLATFORM        = ihp-sg13g2

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/aardec_gray.sv \
                       $(PROJECT_ROOT)/rtl/aardec_seq.sv \
                       $(PROJECT_ROOT)/rtl/aardec_logic.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

# Repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Repair to 50 ps beyond zero, so that the sign-off timing with its own parasitics keeps a margin
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Floorplan and placement
# The block has a few dozen cells, so a sparse core leaves room for the clock tree and repair buffers
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# Keep the clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill with filler cells alone, because decap cells filled in after routing are not clean on this kit
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Fix the detailed router's seed
export OR_SEED = 7
