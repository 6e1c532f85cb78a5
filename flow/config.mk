FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
CELL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_control
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sar_control.sdc

# library corners
# At 1.60 V the ss cells are slower at -40 C than at 100 C, and the kit has no 125 C view, so the
# slow corner is the cold one. The fast one is the cold ff view at 1.95 V, the least hold slack.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# ORFS reads the SDC's period as picoseconds, and this SDC is in nanoseconds
export ABC_CLOCK_PERIOD_IN_PS = 31250

# left to itself, buffer_ports puts a delay cell (clkdlybuf4s15) on every port
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
