# Self-test logic on the stock ORFS flow, platform ihp-sg13g2
export DESIGN_NAME = anchron_selftest
export DESIGN_NICKNAME = anchron_selftest
export PLATFORM = ihp-sg13g2

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR := $(abspath $(FLOW_DESIGN_DIR)/../rtl)

export VERILOG_FILES = $(addprefix $(RTL_DIR)/, \
  anchron_selftest_pkg.sv anchron_sync.sv anchron_ring_divider.sv \
  anchron_ring_counter.sv anchron_sequential_divider.sv anchron_selftest.sv)
export SDC_FILE = $(FLOW_DESIGN_DIR)/anchron_selftest.sdc

# SDC_FILE is gone by the clock tree step, which reads the SDC again
export SELFTEST_SDC = $(SDC_FILE)

# synthesis
export SYNTH_HDL_FRONTEND = slang
export SYNTH_SLANG_ARGS = --best-effort-hierarchy
export SYNTH_CANONICALIZE_TCL = $(FLOW_DESIGN_DIR)/ring_divider.tcl

# The platform takes ABC's period from the SDC's first -period, which is a variable there.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# corners and repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl

# clock tree: Liberty allows a fanout of 8, clock nets included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# slack of each corner for the flow bench
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)/corner_slack.tcl
