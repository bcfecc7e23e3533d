# Global routing for rx_core (FASTROUTE_TCL): Metal2..Metal5 with 30 % of each layer's capacity
# held back (the platform holds back 5 %); with the tracks of flow/tracks.tcl this is the
# setting that `signoff help closing` (ihp-sg13g2) gives.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
