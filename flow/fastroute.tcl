set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
# Metal2 carries the pins' vias, so wires that the router moves up to Metal4 leave it room
set_global_routing_layer_adjustment Metal2 0.7
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
