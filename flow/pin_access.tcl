# ------------------------------------------------------------------------
# pin_access.tcl: pin access and antenna margin before global routing
# ------------------------------------------------------------------------

# The stock global route step calls pin_access with no way to set its access points. At the
# default, pin access of the 33k instances took over ten CPU minutes, against one with a single
# access point a pin, and detailed routing takes the same setting.
rename pin_access stock_pin_access
proc pin_access {args} {
  stock_pin_access -min_access_points 1 {*}$args
}

# Nets that pass the antenna check on their global routes by a small margin can fail it on
# their detailed routes, and each repair after detailed routing costs another routing run. The
# repair after global routing therefore works to a 20% margin.
rename repair_antennas stock_repair_antennas
proc repair_antennas {args} {
  stock_repair_antennas -ratio_margin 20 {*}$args
}
