# ------------------------------------------------------------------------
# fastroute.tcl: global routing layers and capacity
# ------------------------------------------------------------------------

# Metal2 is left mostly to pin access. At one adjustment of 0.3 on every layer the global routes
# filled Metal2 and left Metal4 and Metal5 nearly empty, and the first detailed routing pass left
# 15k violations, most of them Metal2 shorts and spacing at the pins. Metal4 keeps its whole
# capacity, because the vertical routes that leave Metal2 need it: with Metal4 at 0.4 the global
# router took long detours and setup failed at slow.
set_global_routing_layer_adjustment Metal2 0.9
set_global_routing_layer_adjustment Metal3 0.5
set_global_routing_layer_adjustment Metal4 0.0
set_global_routing_layer_adjustment Metal5 0.0

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
