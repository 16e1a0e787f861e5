# Global routing layers and capacities of the logic (the platform's script, with met1 and met2 reduced further).
# met1 and met2 carry the cells' pin access, which global route does not count: at the platform's 0.2 it put 81 % of
# the wire there and the detailed router's first passes found thousands of met1 shorts.
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2 0.35
set_global_routing_layer_adjustment met3-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
