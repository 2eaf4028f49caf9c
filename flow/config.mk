FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = sar_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sar_cal.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the flow unsets SDC_FILE before clock tree synthesis, so post_cts.tcl reads it under this name
export SAR_CAL_SDC = $(FLOW_DIR)/constraint.sdc

# run by hand, results still land under build/flow, on at most 2 cores
export WORK_HOME ?= $(abspath $(FLOW_DIR)/../build/flow/work)
export NUM_CORES ?= 2

# repair at both corners, as sign-off times them
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The core edges sit on the 0.48 um site and 0.42 um track grids. The power ring needs a core of about
# 100 um with 17 um around it, far more than the logic, which fills a quarter of it.
export DIE_AREA = 0 0 139.2 136.08
export CORE_AREA = 19.2 18.9 120.0 117.18
export PLACE_DENSITY = 0.60

# the platform's tracks miss the cells' grid, which triples routing time
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 60
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree runs in post_cts.tcl, once the SDC has been read again against the
# built tree, so that the port budgets count from the registers' mean clock arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# decap cells break rule M1.b, so the gaps get plain fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL = 1

export OR_SEED = 1
