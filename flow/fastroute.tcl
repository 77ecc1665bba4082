# Global routing on Metal2 to Metal5 with 30 % of each layer's capacity held back, 80 % of
# Metal2's and 50 % of Metal3's: the cells' pins are reached on Metal2, where the routed trials'
# markers lay (design notes, The detailed router's CPU on the lean logic)
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2 0.8
set_global_routing_layer_adjustment Metal3 0.5
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
