# ============================================================================
# fastroute.tcl    Global routing layers of the receive logic
# ============================================================================
# The cells' pins reach the router on met1, so the global router leaves
# most of met1 to pin access and sends long wires up to met3 and met4,
# which the stock adjustment left almost empty. Fewer shorts on met1 are
# left for the detailed router.
set_global_routing_layer_adjustment met1      0.60
set_global_routing_layer_adjustment met2      0.30
set_global_routing_layer_adjustment met3-met5 0.10

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
