flow_dir := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
rtl_dir := $(abspath $(flow_dir)/../rtl)

export DESIGN_NAME = polfrac_logic
export DESIGN_NICKNAME = polfrac_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
# Each module is synthesised on its own, so that a change elsewhere does not reshape the accumulator's
# product, whose path sets the slow corner's setup slack: a change of two constants in the offset trim took
# the flattened design from +0.27 to -0.97 ns there.
export SYNTH_HIERARCHICAL = 1
export VERILOG_FILES = $(sort $(wildcard $(rtl_dir)/*.sv))
export SDC_FILE = $(flow_dir)/constraint.sdc

# both corners are repaired, the slow one for setup and the fast one for hold
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the setup repair works on the worst 5% of endpoints, which bounds the buffers that it adds
export TNS_END_PERCENT = 5

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# the liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the stock tracks miss the cell grid, which triples the router's time
export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# decap cells placed as fill break the router's rules
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(flow_dir)/corners.tcl
