# Layout bench: the flow's configuration through global routing
include $(dir $(lastword $(MAKEFILE_LIST)))config.mk

export FASTROUTE_TCL ?= $(PROJECT_ROOT)/flow/routing.tcl

# The stock global router stops with an error on overflow. We let it finish so
# that the overflow is a figure the bench can judge.
export GLOBAL_ROUTE_ARGS     = -congestion_iterations 30 -congestion_report_iter_step 5 -verbose -allow_congestion
export POST_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/layout_corners.tcl
