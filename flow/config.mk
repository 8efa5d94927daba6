# sar_ctrl on the IHP SG13G2 standard cells

export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = ihp-sg13g2

export PLASAR_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export PLASAR_ROOT := $(abspath $(PLASAR_FLOW)/..)
export VERILOG_FILES = $(PLASAR_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE = $(PLASAR_FLOW)/constraint.sdc

# Run folder and threads
export WORK_HOME = $(PLASAR_ROOT)/build/flow
export NUM_CORES = 2

# SDC_FILE is unset before the CTS stage, so post_cts.tcl finds the SDC here
export PLASAR_SDC := $(SDC_FILE)

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Synthesis
# ABC maps for the 1.25 ns that the DAC outputs have after the rising edge,
# not for the 62.5 ns period, which every other path meets easily.
export ABC_CLOCK_PERIOD_IN_PS = 1250

# Floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(PLASAR_FLOW)/make_tracks.tcl

# Clock tree
# The kit's Liberty limits every net to a fanout of 8, the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The port delays count from the built tree, so timing repair waits for
# post_cts.tcl, which reads the SDC again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PLASAR_FLOW)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(PLASAR_FLOW)/fastroute.tcl

# Fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
