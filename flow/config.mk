export DESIGN_NAME = dll_ctrl
export PLATFORM = asap7

LOGIC_FLOW := $(dir $(lastword $(MAKEFILE_LIST)))
LOGIC_RTL := $(abspath $(LOGIC_FLOW)/../rtl)

# the logic bench's order, leaves before the top
export VERILOG_FILES = $(foreach module,synchroniser reset_seq band_search lock_detect dll_regs dll_ctrl,$(LOGIC_RTL)/$(module).sv)
export SDC_FILE = $(abspath $(LOGIC_FLOW)/constraint.sdc)
export SYNTH_HDL_FRONTEND = slang

# synthesis at the slow corner, repair and reports at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
