export PLATFORM = asap7
export DESIGN_NAME = lugsail_logic
export DESIGN_NICKNAME = lugsail

export LUGSAIL_HOME := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(sort $(wildcard $(LUGSAIL_HOME)/rtl/*.sv))
export SDC_FILE = $(LUGSAIL_HOME)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis at the slow corner, repair at slow and fast
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 1
export PLACE_DENSITY = 0.60
