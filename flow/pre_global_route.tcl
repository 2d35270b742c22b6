# Pin access left to the detailed router
# The stock global route stage runs the detailed router's pin access before the
# route. It serves only the detailed router, which runs its own again at the
# start of the route stage, so we skip the first one to save its CPU.
rename pin_access {}
proc pin_access { args } {
  puts "pin_access $args left out"
}
