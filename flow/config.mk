# OpenROAD-flow-scripts configuration of the lane logic on asap7
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM         = asap7
export DESIGN_NAME      = thalweg_logic
export DESIGN_NICKNAME  = thalweg

export SYNTH_HDL_FRONTEND   = slang
export VERILOG_FILES        = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SDC_FILE             = $(PROJECT_ROOT)/flow/thalweg.sdc

# Sums go to the platform's full adder cells. The equalizer takes its products from
# tables, so its ripple-carry chains fit in the word clock at the slow corner.
export ADDER_MAP_FILE       = $(PLATFORM_DIR)/yoSys/cells_adders_$(PRIMARY_VT_TAG).v

# Cells kept out for pin access
# Each of these eight started 0.7 to 2.5 detailed-routing violations an instance, end-of-line
# keep-out on M2 above all. The platform sets its own list with = after this file is read, so
# the list is restated here under override.
override DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* \
                          OA211x2_ASAP7_75t_R AO221x1_ASAP7_75t_R OA33x2_ASAP7_75t_R AO33x2_ASAP7_75t_R \
                          OA222x2_ASAP7_75t_R AO32x1_ASAP7_75t_R AND5x1_ASAP7_75t_R OA22x2_ASAP7_75t_R
export DONT_USE_CELLS

# synthesis at the slow corner, timing repair at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export THALWEG_SDC    = $(SDC_FILE)

# floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 1
export PLACE_DENSITY    = 0.60

# routing layers and the global router's track share
export FASTROUTE_TCL    = $(PROJECT_ROOT)/flow/routing.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/pre_global_route.tcl

# Repair both corners after the tree, with the SDC read again once the tree is built
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL            = $(PROJECT_ROOT)/flow/pre_cts.tcl
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 20
export PRE_GLOBAL_PLACE_TCL   = $(PROJECT_ROOT)/flow/pre_place.tcl
export POST_FINAL_REPORT_TCL  = $(PROJECT_ROOT)/flow/final_corners.tcl
