export PLATFORM    = asap7
export DESIGN_NAME = giga_retain_logic

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# SOURCES
# The pump table's unpacked array parameter needs the slang front end, which
# also defines SYNTHESIS, so clock_gate becomes the kit's ICGx1 cell.
export SYNTH_HDL_FRONTEND  = slang
export VERILOG_FILES       = $(filter-out $(RTL_DIR)/cosim_wrapper.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
export VERILOG_INCLUDE_DIRS = $(RTL_DIR)
export SDC_FILE            = $(FLOW_DIR)/giga_retain_logic.sdc

# CORNERS
export CORNER        = WC
export CORNERS       = WC BC
export WC_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export BC_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# REPAIR MARGINS
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20
