# ------------------------------------------------------------------------
# pin_access.tcl: one access point a pin before global routing
# ------------------------------------------------------------------------

# The stock global route step calls pin_access with no way to set its access points. At the
# default, pin access of the 33k instances took over ten CPU minutes, against one with a single
# access point a pin, and detailed routing takes the same setting.
rename pin_access stock_pin_access
proc pin_access {args} {
  stock_pin_access -min_access_points 1 {*}$args
}
