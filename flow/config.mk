flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
project_dir := $(patsubst %/,%,$(dir $(flow_dir)))
kit_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = guisca_ctrl
export PLATFORM = sky130hd

# design
export VERILOG_FILES = $(project_dir)/rtl/guisca_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/guisca_ctrl.sdc

# the flow would take the sdc's -period, in ns, for picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 10000

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# outputs are left to their own flops: en's 2 ns count from the clk port, and a port buffer
# took 0.28 ns of them at the slow corner
export BUFFER_PORTS_ARGS = -inputs

# timing repair
# port budgets count from the built tree, so the stock repair after cts gives way to one that
# reads the sdc again; cts erases SDC_FILE, hence a name of our own
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/cts.tcl
export GUISCA_SDC = $(SDC_FILE)
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# run
export OR_SEED = 7
export NUM_CORES ?= 2
