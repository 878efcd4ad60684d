# Modulator logic on sky130hd

export DESIGN_NAME = modulator_logic
export PLATFORM    = sky130hd

# Read the run's copy of the RTL, made by tools/flow.py
export VERILOG_FILES = $(WORK_HOME)/src/modulator_logic.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Map for area: the 100 ns period leaves ample slack.
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Booth multipliers in place of the stock Kogge-Stone adder map, which took ABC
# over four minutes on the shared multiplier for no needed speed.
export SYNTH_OPERATIONS_ARGS = -booth

# Repair at both Liberty corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Pad each cell by one site, which cut the router's pin access on one thread from 4.5 to 1.2 minutes.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Place without the routability-driven passes: at 40 % utilisation the router
# still ends with no violation, and global placement took 30 s instead of
# 3.2 minutes (tools/flow.py run outside CI, against the CI run of commit 86d3035).
export GPL_ROUTABILITY_DRIVEN = 0
