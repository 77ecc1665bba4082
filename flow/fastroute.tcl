# Global routing on Metal2 to Metal5 with 30 % of each layer's capacity held back, and half of
# Metal2's: the cells' pins are reached on Metal2, where the first routed trial's markers lay
# (design notes, The logic through the flow)
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2 0.5
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
