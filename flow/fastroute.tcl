# Global routing layers as the platform's, with most of M2 held back
# Horizontal wires on M2 crowd the cells' pins there. With 85 % of M2 held back,
# global routing takes them to M4, and the first detailed routing pass starts
# from a third fewer violations.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.25
set_global_routing_layer_adjustment M2 0.85
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
