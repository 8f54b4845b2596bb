# ------------------------------------------------------------------------
# fastroute.tcl: global routing layers and capacity
# ------------------------------------------------------------------------

# Metal2 is kept mostly for pin access. At one adjustment of 0.3 on every layer the global
# routes filled Metal2 and Metal3 and left Metal4 and Metal5 nearly empty, and the first detailed
# routing pass left 15k violations, most of them Metal2 shorts at the pins.
set_global_routing_layer_adjustment Metal2 0.8
set_global_routing_layer_adjustment Metal3 0.6
set_global_routing_layer_adjustment Metal4 0.4
set_global_routing_layer_adjustment Metal5 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
