# Global routing layers

set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

# Keep more of Metal2 free for pin access. The routes move up to Metal3 and
# Metal4, and the detailed router then needs fewer passes.
set_global_routing_layer_adjustment Metal2 0.6
