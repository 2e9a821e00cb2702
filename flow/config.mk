export PLATFORM    = asap7
export DESIGN_NAME = sagtic_logic

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# synthesis maps at the slow corner, and repair works on slow and fast together
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan and placement
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

# a site of padding on each side of every cell leaves the detailed router less to repair
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# timing repair, in ps
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0

# setup repair works on the worst 5% of failing endpoints and skips the last gasp, which bounds its time on a clock
# that cannot be met. The logic meets its clock before every repair step, so neither setting changes its result
export TNS_END_PERCENT = 5
export SKIP_LAST_GASP  = 1

# routing
# global route has already run pin access, so the detailed router skips its own pass. The variable replaces the
# stock argument list, which is therefore repeated here
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
