set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
# Metal2 carries the pins' vias; with 0.3 of its capacity left, the global router moves vertical wires up to Metal4
set_global_routing_layer_adjustment Metal2 0.7
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
