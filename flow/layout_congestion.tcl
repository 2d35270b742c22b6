# Global route calls of the layout bench
# With no repair after the route and no power recovery, nothing changes between
# the stock script's incremental start and end, so we leave that pair out. Under
# overflow an empty incremental route searches again for minutes, stops on the
# overflow unless congestion is allowed, and when allowed it leaves no routes
# for the parasitics.
if { $::env(RECOVER_POWER) != 0 } {
  error "layout_congestion.tcl: power recovery needs the incremental route that the layout bench leaves out"
}
rename global_route stock_global_route
proc global_route { args } {
  if { "-start_incremental" in $args || "-end_incremental" in $args } {
    puts "layout bench: global_route $args left out"
    return
  }
  stock_global_route {*}$args
}

source [file join [file dirname [info script]] pre_global_route.tcl]
