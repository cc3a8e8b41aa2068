# ORFS design configuration of rx_logic on asap7
FLOW_SOURCE_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export PLATFORM           = asap7
export DESIGN_NAME        = rx_logic
export DESIGN_NICKNAME    = rx_logic

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_SOURCE_DIR)/../*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCE_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 500

# synthesis at the slow corner, repair at both
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION   = 50
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

# Output ports stay unbuffered: a port buffer on word_clk_o counts as a clock buffer of the word
# clock's root net, and the tree builder then skips the whole word tree.
export BUFFER_PORTS_ARGS  = -inputs

export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 10

# the tree is built before the SDC's port budgets are read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_SOURCE_DIR)/post_cts.tcl
export RX_LOGIC_SDC       = $(SDC_FILE)
