export DESIGN_NAME = riclock_logic
export DESIGN_NICKNAME = riclock_logic
export PLATFORM = ihp-sg13g2

# make runs from the project's root, so paths count from there
export WORK_HOME = build/flow
export VERILOG_FILES = rtl/riclock_logic.sv
export SDC_FILE = flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the logic's clock gates map to the library's integrated clock gate
export VERILOG_DEFINES = -D OPENROAD_CLKGATE

# repair both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2

export NUM_CORES = 2

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# the library's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
