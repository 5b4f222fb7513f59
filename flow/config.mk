# ---------------------------------------------------------------------------
# config.mk  okapi_logic in the stock ORFS flow on ihp-sg13g2
# ---------------------------------------------------------------------------
FLOW_DIR     := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME     = okapi_logic
export DESIGN_NICKNAME = okapi_logic
export PLATFORM        = ihp-sg13g2

# ---------------------------------------------------------------------------
# Design and constraints
# ---------------------------------------------------------------------------
export VERILOG_FILES      = $(addprefix $(PROJECT_ROOT)/,$(shell grep -v '^[[:space:]]*$$' $(PROJECT_ROOT)/tests/rtl/rtl_files.txt))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# ABC maps for the faster clock, rx_clk at the top of the VCO range
export ABC_CLOCK_PERIOD_IN_PS = 5000

# ---------------------------------------------------------------------------
# Corners and timing repair
# ---------------------------------------------------------------------------
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------------------
# Floorplan, clock tree and routing
# ---------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_reports.tcl
