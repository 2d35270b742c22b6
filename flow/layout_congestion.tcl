# Congestion allowed on every global route
# The stock script gives GLOBAL_ROUTE_ARGS to its first route only, and the
# incremental route that follows stops with an error on any overflow, so we
# add -allow_congestion to each call.
rename global_route stock_global_route
proc global_route { args } {
  if { "-allow_congestion" ni $args } {
    set args [linsert $args 0 -allow_congestion]
  }
  stock_global_route {*}$args
}
