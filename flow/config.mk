export DESIGN_NAME = tx_logic
export PLATFORM    = ihp-sg13g2

export KAMRAIL_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export KAMRAIL_ROOT := $(patsubst %/,%,$(dir $(KAMRAIL_FLOW)))

# The flow's logs, objects, reports and results stay out of FLOW_HOME
export WORK_HOME ?= $(KAMRAIL_ROOT)/build/flow
export NUM_CORES ?= 2

# SOURCES
export VERILOG_FILES      = $(sort $(wildcard $(KAMRAIL_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(KAMRAIL_FLOW)/tx_logic.sdc

# The CTS step has SDC_FILE unset, so post_cts.tcl reads this copy of the path
export KAMRAIL_SDC = $(SDC_FILE)

# CORNERS
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.40
export MAKE_TRACKS      = $(KAMRAIL_FLOW)/make_tracks.tcl

# CLOCK TREE
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(KAMRAIL_FLOW)/post_cts.tcl

# ROUTING AND FILL
export FASTROUTE_TCL = $(KAMRAIL_FLOW)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(KAMRAIL_FLOW)/corner_report.tcl
