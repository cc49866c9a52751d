# Global routing layers
# We hold back 30% of each layer's capacity in global routing, against the
# platform's 5%, to leave detailed routing room on the small core.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
