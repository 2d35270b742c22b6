# Layout bench: the flow's configuration through global routing
include $(dir $(lastword $(MAKEFILE_LIST)))config.mk

# The stock global router stops with an error on overflow. We let it finish so
# that the overflow is a figure the bench can judge.
export GLOBAL_ROUTE_ARGS     = -congestion_iterations 30 -congestion_report_iter_step 5 -verbose -allow_congestion
export PRE_GLOBAL_ROUTE_TCL  = $(PROJECT_ROOT)/flow/layout_congestion.tcl
export POST_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/layout_corners.tcl

# No timing repair after the global route. Under overflow each incremental route
# after a repair runs for many minutes, so the slack is read on the layout as the
# clock tree's repair left it.
export SKIP_INCREMENTAL_REPAIR = 1

# Antenna repair after an overflowed route leaves no routes for the parasitics.
# The platform has no diode cell, so on a clean route it changes nothing.
export SKIP_ANTENNA_REPAIR = 1
