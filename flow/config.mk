export DESIGN_NAME = gulcap_seq
export DESIGN_NICKNAME = gulcap_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(GULCAP_ROOT)/rtl/gulcap_seq.sv
export SDC_FILE = $(GULCAP_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# CORNERS
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# One free site beside each cell leaves room for the pin vias on Metal2, which halves the routing time.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Tracks on the cells' own grid, which routes in a third of the time
export MAKE_TRACKS = $(GULCAP_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(GULCAP_ROOT)/flow/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(GULCAP_ROOT)/flow/corner_report.tcl
