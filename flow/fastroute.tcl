# Global routing layers

# Reserve 30% of every layer's capacity, which leaves the detailed router room on the
# cell-grid tracks and shortens its repair passes.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
