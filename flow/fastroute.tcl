set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
# Metal2 is derated further so that the global router sends more vertical runs up to Metal4.
# Nearly all of the detailed router's violations were Metal2 shorts and spacing errors beside
# the cells' pins, and clearing them took most of the flow's time.
set_global_routing_layer_adjustment Metal2 0.6
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
