# Routing resources of the lane logic
set_routing_layers -signal M2-M7
set_routing_layers -clock M4-M7

# A quarter of each layer's tracks is held back for pin access and the detailed router
set_global_routing_layer_adjustment M2-M7 0.25
