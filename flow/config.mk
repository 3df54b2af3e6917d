export DESIGN_NAME = sugrel_counter
export DESIGN_NICKNAME = sugrel_counter
export PLATFORM = sky130hd

# PROJECT_ROOT is set by flow/counter.sh at run time
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sugrel_counter.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/counter.sdc
export COUNTER_SDC = $(SDC_FILE)

# CORNERS
# The macro runs at 1.4 to 1.6 V and 0 to 70 C. The slow view is at 1.40 V and -40 C, and the fast one at
# 1.65 V and -40 C, the slowest and fastest views of the kit that bracket that range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v65.lib

# FLOORPLAN
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.5

# TIMING REPAIR
# The tree is built first, then the SDC is read again with propagated clocks before repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
