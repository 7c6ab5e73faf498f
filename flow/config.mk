# dq_ctrl in the stock OpenROAD flow, platform ihp-sg13g2
FLOW_SOURCES := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
RTL_SOURCES := $(FLOW_SOURCES)/../rtl

export DESIGN_NAME = dq_ctrl
export DESIGN_NICKNAME = dq_ctrl
export PLATFORM = ihp-sg13g2

# SystemVerilog through the slang frontend built into yosys; the cosim
# wrapper is for ngspice only
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(filter-out %/dq_ctrl_cosim.sv,$(wildcard $(RTL_SOURCES)/*.sv))
export SDC_FILE = $(FLOW_SOURCES)/dq_ctrl.sdc

# Corners, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# dec's path from the comparator has half a clk period, and repair stops at
# the margin, so setup is repaired to 0.3 ns to keep it clear at slow.
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_SOURCES)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl

# The cells' fanout limit of 8 holds for clock buffers too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Left to itself CTS builds both trees of buf_16, which then draw about 2 mW
# of the controller's 4.8 mW at typical. Eight flops a leaf need no more than
# buf_4 at 125 and 250 MHz.
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

# Decap cells break the kit's Metal1 rule M1.b, so only plain fill is placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

# Seed
export OR_SEED = 7

# Corner report
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCES)/corners.tcl
