# gayle_logic through the stock ORFS flow on ASAP7
export PLATFORM = asap7
export DESIGN_NAME = gayle_logic
export DESIGN_NICKNAME = gayle_logic

FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
PROJECT_DIR := $(abspath $(FLOW_DIR)..)

# lane_logic is the lane's co-simulation top, not part of this block
include $(PROJECT_DIR)/rtl/rtl.mk
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/,$(filter-out rtl/lane_logic.sv,$(RTL_SOURCES)))
export SDC_FILE = $(PROJECT_DIR)/flow/gayle_logic.sdc

# The stock reader rejects a return inside a function of the sequencer
export SYNTH_HDL_FRONTEND = slang

# Adders go to ABC as logic, which it can restructure, instead of to the kit's full-adder cells
export ADDER_MAP_FILE :=

# Synthesis at the slow corner, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Timing repair
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 10

export NUM_CORES ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

# The checks time and extract the routed block themselves
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES :=
export GND_NETS_VOLTAGES :=

# The stock rule reads the first -period, which here is a Tcl variable
export ABC_CLOCK_PERIOD_IN_PS = $(shell sed -n 's/^set clk2g_period \([0-9.]*\)$$/\1/p' $(SDC_FILE))
