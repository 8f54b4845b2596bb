# ------------------------------------------------------------------------
# detail_route.tcl: detailed routing in targeted repair passes
# ------------------------------------------------------------------------

# After the first pass the stock router rips up and reroutes every net twice more, at about five
# CPU minutes a pass on this logic, before it turns to the regions that hold violations. These
# passes go to those regions at once, in shrinking and shifted windows, and the router's own
# check must still find no violation at the end. The flow sources this file inside a procedure,
# so the lists are global.
#   size offset maze_iterations drc_cost marker_cost fixed_shape_cost marker_decay ripup follow_guide
set ::route_passes {
  {7  0  3   8   0   8 0.95 1 1}
  {5 -5  3   8   8   8 0.95 0 1}
  {5 -2  4   8   8   8 0.95 0 1}
  {5 -3  6   8  32  16 0.95 0 0}
  {5 -4  8  32  32  32 0.95 0 0}
  {7 -5  8  32  64  32 0.99 2 0}
}

# stock repair rows for what is left
foreach offset {0 -1 -2 -3 -4 -5 -6} {
  lappend ::route_passes [list 7 $offset 8 8 32 16 0.95 0 0]
}
foreach offset {0 -1 -2 -3 -4 -5 -6} {
  lappend ::route_passes [list 7 $offset 16 16 64 32 0.95 2 0]
}

# A full first pass over a routed design, as after an antenna repair, left 28,929 violations.
# The rerun routes incrementally instead.
set ::route_rerun_pass {7 0 3 8 8 8 0.95 3 1}
set ::route_runs 0

rename detailed_route stock_detailed_route
proc detailed_route {args} {
  incr ::route_runs
  set passes $::route_passes

  # Global routing found the access points already, so the first run reuses them. The diodes of
  # an antenna repair are new instances without any, and reusing them then stops the router.
  if {$::route_runs == 1} {
    lappend args -no_pin_access
  } else {
    set passes [lreplace $passes 0 0 $::route_rerun_pass]
  }

  stock_detailed_route {*}$args -single_step_dr
  foreach pass $passes {
    drt::step_dr {*}$pass
    set violations [detailed_route_num_drvs]
    utl::report "Routing pass [join $pass { }]: $violations violations"
    if {$violations == 0} {
      break
    }
  }
  drt::step_end
}
