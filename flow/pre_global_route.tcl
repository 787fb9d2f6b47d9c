# Pin access with one access point a pin

# The default search for several access points a pin takes most of the
# routing time on this kit, and every iteration of the detailed router
# slows with it. Ask for one here, as DETAILED_ROUTE_ARGS does later.
if {[info commands stock_pin_access] eq ""} {
  rename pin_access stock_pin_access
  proc pin_access {args} {
    stock_pin_access -min_access_points 1 {*}$args
  }
}
